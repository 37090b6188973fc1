v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=tp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=tail dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=kick dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {tp} -55 -45 0 0 0.2 0.2 {}
T {tn} -55 -25 0 0 0.2 0.2 {}
T {tail} -55 -5 0 0 0.2 0.2 {}
T {kick} -55 15 0 0 0.2 0.2 {}
T {vdd} -55 35 0 0 0.2 0.2 {}
T {vss} -55 55 0 0 0.2 0.2 {}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.25 0.25 {}
