v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=tp dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=tn dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vpk dir=out}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vref dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=pk_rst dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ib dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=vdd dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
T {tp} -55 -75 0 0 0.2 0.2 {}
T {tn} -55 -55 0 0 0.2 0.2 {}
T {vpk} -55 -35 0 0 0.2 0.2 {}
T {vref} -55 -15 0 0 0.2 0.2 {}
T {pk_rst} -55 5 0 0 0.2 0.2 {}
T {ib} -55 25 0 0 0.2 0.2 {}
T {vdd} -55 45 0 0 0.2 0.2 {}
T {vss} -55 65 0 0 0.2 0.2 {}
T {@symname} -50 -110 0 0 0.25 0.25 {}
T {@name} -50 95 0 0 0.25 0.25 {}
