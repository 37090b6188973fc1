v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=inp dir=in}
B 5 -82.5 -132.5 -77.5 -127.5 {name=inn dir=in}
B 5 -82.5 -112.5 -77.5 -107.5 {name=clk dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=out dir=out}
B 5 -82.5 -72.5 -77.5 -67.5 {name=sp dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=sn dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cal dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ph1 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ph0 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim4 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=trim3 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=trim2 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=trim1 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=trim0 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=vdd dir=inout}
B 5 -82.5 147.5 -77.5 152.5 {name=vss dir=inout}
T {inp} -55 -155 0 0 0.2 0.2 {}
T {inn} -55 -135 0 0 0.2 0.2 {}
T {clk} -55 -115 0 0 0.2 0.2 {}
T {out} -55 -95 0 0 0.2 0.2 {}
T {sp} -55 -75 0 0 0.2 0.2 {}
T {sn} -55 -55 0 0 0.2 0.2 {}
T {cal} -55 -35 0 0 0.2 0.2 {}
T {ph1} -55 -15 0 0 0.2 0.2 {}
T {ph0} -55 5 0 0 0.2 0.2 {}
T {trim4} -55 25 0 0 0.2 0.2 {}
T {trim3} -55 45 0 0 0.2 0.2 {}
T {trim2} -55 65 0 0 0.2 0.2 {}
T {trim1} -55 85 0 0 0.2 0.2 {}
T {trim0} -55 105 0 0 0.2 0.2 {}
T {vdd} -55 125 0 0 0.2 0.2 {}
T {vss} -55 145 0 0 0.2 0.2 {}
T {@symname} -50 -190 0 0 0.25 0.25 {}
T {@name} -50 175 0 0 0.25 0.25 {}
