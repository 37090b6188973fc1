v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 350 {}
L 4 60 350 -60 350 {}
L 4 -60 350 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=code5 dir=inout}
T {code5} -55 5 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code4 dir=inout}
T {code4} -55 25 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code3 dir=inout}
T {code3} -55 45 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=code2 dir=inout}
T {code2} -55 65 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=code1 dir=inout}
T {code1} -55 85 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=code0 dir=inout}
T {code0} -55 105 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=rh4 dir=inout}
T {rh4} -55 125 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=rh3 dir=inout}
T {rh3} -55 145 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=rh2 dir=inout}
T {rh2} -55 165 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=rh1 dir=inout}
T {rh1} -55 185 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=rh0 dir=inout}
T {rh0} -55 205 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=q_off dir=inout}
T {q_off} -55 225 0 0 0.2 0.2 {}
L 4 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=ramp_en dir=inout}
T {ramp_en} -55 245 0 0 0.2 0.2 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=tail dir=inout}
T {tail} -55 265 0 0 0.2 0.2 {}
L 4 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=ib dir=inout}
T {ib} -55 285 0 0 0.2 0.2 {}
L 4 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=vdd dir=inout}
T {vdd} -55 305 0 0 0.2 0.2 {}
L 4 -80 330 -60 330 {}
B 5 -82.5 327.5 -77.5 332.5 {name=vss dir=inout}
T {vss} -55 325 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 360 0 0 0.25 0.25 {}
