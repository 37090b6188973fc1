v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_ftune -- the tank's frequency trim: eight binary-weighted pairs of MIM capacitors, one on tp and one on tn,
each pair joined by an NMOS between the two capacitors. A bit on puts its capacitor on each node (the pair in
series across the tank, its middle at the switch); off, each capacitor sees only the switch's junction, about a
fifth of it. ftune = 0 is the highest frequency. The fixed capacitors in wurx_pair put the tank at ss_hot (MIM
high, 85 C) above 2.44 GHz with the bank off; the full bank brings ff_cold (MIM low, -40 C) below it. On the
extracted core in the whole receiver (AC at the park, design runs) the code nearest 2.44 GHz is 32 at ss_hot,
41 at ss_cold, 120 at tt and 228 at ff_cold: about 30 codes (40 MHz) to spare at each end.
The bottom plates (metal 3, the side with the larger parasitic to substrate) are on tp and tn, where that
parasitic is a fixed, lossless part of the tank; the top plates meet the switch, whose off-capacitance sets
the bank's range. The switch's drain and source rest at vss through its junctions: the tank's swing on them
(tens of mV) stays far below the junctions' turn-on. Each code bit enters through this cell's own inverter pair.} -400 -900 0 0 0.3 0.3 {}
T {Sizes, bit k (k = 0..7): MIM sides 1.2u x 2^(k/2), rounded to 0.01u (1.20 1.70 2.40 3.39 4.80 6.79 9.60 13.58):
binary for a zero edge bias, so at each corner's edge bias (0.055u ff to 0.245u ss) the upper bits are slightly
less than binary: neighbouring codes overlap and no code leaves a gap in frequency. The LSB (1.2u, the smallest
side that keeps the bank's range) changes the tank by 3.1 fF a node at tt, 4.0 at ss_hot, 2.3 at ff_cold (bank
alone, AC at 2.44 GHz, schematic): a step of 1.8, 2.4 and 1.3 MHz, under half the parked tank's widest
bandwidth (one LSB of G_net over 2 pi C, about 5 MHz at ss_hot). Switch W = 0.7u x 2^k, L = 0.15u: Ron x C is
the same for every bit; at the code that tunes each corner to 2.44 GHz the bank adds 95 uS a node at ss_hot
(code 32) and about 170 uS at tt (120) and ff_cold (228), of which the off switches' junctions are 8 to 16 uS
(bank alone, schematic); the switched capacitors' Q is about 25 at ss_hot and 40 at tt; its junctions give about 0.5 fF a um when off, which a wider switch would add to the bank-off
capacitance and so to the range it must span. Inverters W = 0.65u/1.3u: minimum logic, static lines.} -400 -650 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ftune7}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=ftune6}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=ftune5}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=ftune4}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=ftune3}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=ftune2}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=ftune1}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=ftune0}
C {devices/iopin.sym} -400 -180 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MI0a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=fb0}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l2 lab=ftune0}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MI0b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l5 lab=fb0}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l6 lab=ftune0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 -250 0 0 {name=MI0c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l9 lab=g0}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l10 lab=fb0}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -330 0 0 {name=MI0d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -360 0 1 {name=l13 lab=g0}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l14 lab=fb0}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 300 0 0 {name=MBA0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 270 0 1 {name=lqMBA0a lab=a0}
C {devices/lab_pin.sym} 20 300 0 0 {name=lqMBA0b lab=g0}
C {devices/lab_pin.sym} 60 330 0 1 {name=lqMBA0c lab=vss}
C {devices/lab_pin.sym} 60 300 0 1 {name=lqMBA0d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MBB0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=lqMBB0a lab=b0}
C {devices/lab_pin.sym} 180 300 0 0 {name=lqMBB0b lab=g0}
C {devices/lab_pin.sym} 220 330 0 1 {name=lqMBB0c lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=lqMBB0d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MBA1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 1 {name=lqMBA1a lab=a1}
C {devices/lab_pin.sym} 420 300 0 0 {name=lqMBA1b lab=g1}
C {devices/lab_pin.sym} 460 330 0 1 {name=lqMBA1c lab=vss}
C {devices/lab_pin.sym} 460 300 0 1 {name=lqMBA1d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MBB1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=lqMBB1a lab=b1}
C {devices/lab_pin.sym} 580 300 0 0 {name=lqMBB1b lab=g1}
C {devices/lab_pin.sym} 620 330 0 1 {name=lqMBB1c lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=lqMBB1d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MBA2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=lqMBA2a lab=a2}
C {devices/lab_pin.sym} 820 300 0 0 {name=lqMBA2b lab=g2}
C {devices/lab_pin.sym} 860 330 0 1 {name=lqMBA2c lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=lqMBA2d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MBB2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=lqMBB2a lab=b2}
C {devices/lab_pin.sym} 980 300 0 0 {name=lqMBB2b lab=g2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=lqMBB2c lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=lqMBB2d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MBA3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 1 {name=lqMBA3a lab=a3}
C {devices/lab_pin.sym} 1220 300 0 0 {name=lqMBA3b lab=g3}
C {devices/lab_pin.sym} 1260 330 0 1 {name=lqMBA3c lab=vss}
C {devices/lab_pin.sym} 1260 300 0 1 {name=lqMBA3d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MBB3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=lqMBB3a lab=b3}
C {devices/lab_pin.sym} 1380 300 0 0 {name=lqMBB3b lab=g3}
C {devices/lab_pin.sym} 1420 330 0 1 {name=lqMBB3c lab=vss}
C {devices/lab_pin.sym} 1420 300 0 1 {name=lqMBB3d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MBA4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 1 {name=lqMBA4a lab=a4}
C {devices/lab_pin.sym} 1620 300 0 0 {name=lqMBA4b lab=g4}
C {devices/lab_pin.sym} 1660 330 0 1 {name=lqMBA4c lab=vss}
C {devices/lab_pin.sym} 1660 300 0 1 {name=lqMBA4d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MBB4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=lqMBB4a lab=b4}
C {devices/lab_pin.sym} 1780 300 0 0 {name=lqMBB4b lab=g4}
C {devices/lab_pin.sym} 1820 330 0 1 {name=lqMBB4c lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=lqMBB4d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=MBA5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 270 0 1 {name=lqMBA5a lab=a5}
C {devices/lab_pin.sym} 2020 300 0 0 {name=lqMBA5b lab=g5}
C {devices/lab_pin.sym} 2060 330 0 1 {name=lqMBA5c lab=vss}
C {devices/lab_pin.sym} 2060 300 0 1 {name=lqMBA5d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MBB5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=lqMBB5a lab=b5}
C {devices/lab_pin.sym} 2180 300 0 0 {name=lqMBB5b lab=g5}
C {devices/lab_pin.sym} 2220 330 0 1 {name=lqMBB5c lab=vss}
C {devices/lab_pin.sym} 2220 300 0 1 {name=lqMBB5d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=MBA6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 270 0 1 {name=lqMBA6a lab=a6}
C {devices/lab_pin.sym} 2420 300 0 0 {name=lqMBA6b lab=g6}
C {devices/lab_pin.sym} 2460 330 0 1 {name=lqMBA6c lab=vss}
C {devices/lab_pin.sym} 2460 300 0 1 {name=lqMBA6d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MBB6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 1 {name=lqMBB6a lab=b6}
C {devices/lab_pin.sym} 2580 300 0 0 {name=lqMBB6b lab=g6}
C {devices/lab_pin.sym} 2620 330 0 1 {name=lqMBB6c lab=vss}
C {devices/lab_pin.sym} 2620 300 0 1 {name=lqMBB6d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2840 300 0 0 {name=MBA7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 270 0 1 {name=lqMBA7a lab=a7}
C {devices/lab_pin.sym} 2820 300 0 0 {name=lqMBA7b lab=g7}
C {devices/lab_pin.sym} 2860 330 0 1 {name=lqMBA7c lab=vss}
C {devices/lab_pin.sym} 2860 300 0 1 {name=lqMBA7d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MBB7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 1 {name=lqMBB7a lab=b7}
C {devices/lab_pin.sym} 2980 300 0 0 {name=lqMBB7b lab=g7}
C {devices/lab_pin.sym} 3020 330 0 1 {name=lqMBB7c lab=vss}
C {devices/lab_pin.sym} 3020 300 0 1 {name=lqMBB7d lab=vss}
T {MBAk/MBBk: W=0.42u L=0.5u, gate g_k -- while bit k is on they hold its switch's drain and source at vss (a few
kOhm, settled in ns), so the switch sees the full gate drive. Without them the two nodes have no DC path: the gate's
rising edge lifted them by its coupling and they stayed there, the switch's Ron rose and the bank lost more (wake
bench at ss_cold: after the controller set ftune at reset release, the tank at the first code past the threshold did
not grow, doc/failures.md). With the bit on, the two nodes are the differential mode's virtual ground, so the
bleeds carry common mode only; with it off they are off.} -20 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0 model=cap_mim_m3_1 W=1.20 L=1.20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l17 lab=a0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l18 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CN0 model=cap_mim_m3_1 W=1.20 L=1.20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l19 lab=b0}
C {devices/lab_pin.sym} 240 30 0 0 {name=l20 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS0 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l21 lab=a0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l22 lab=g0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l23 lab=b0}
C {devices/lab_pin.sym} 120 100 0 1 {name=l24 lab=vss}
T {CP0/CN0: 1.20u x 1.20u MIM (1 LSB); MS0: W=0.7u L=0.15u nf=1 -- Ron x C as every bit} -20 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MI1a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l25 lab=fb1}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l26 lab=ftune1}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -330 0 0 {name=MI1b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l29 lab=fb1}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l30 lab=ftune1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -250 0 0 {name=MI1c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -280 0 1 {name=l33 lab=g1}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l34 lab=fb1}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -330 0 0 {name=MI1d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -360 0 1 {name=l37 lab=g1}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l38 lab=fb1}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CP1 model=cap_mim_m3_1 W=1.70 L=1.70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l41 lab=a1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l42 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CN1 model=cap_mim_m3_1 W=1.70 L=1.70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l43 lab=b1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l44 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MS1 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l45 lab=a1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l46 lab=g1}
C {devices/lab_pin.sym} 520 130 0 1 {name=l47 lab=b1}
C {devices/lab_pin.sym} 520 100 0 1 {name=l48 lab=vss}
T {CP1/CN1: 1.70u x 1.70u MIM (2 LSB); MS1: W=1.4u L=0.15u nf=1 -- Ron x C as every bit} 380 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MI2a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l49 lab=fb2}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l50 lab=ftune2}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -330 0 0 {name=MI2b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l53 lab=fb2}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l54 lab=ftune2}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -250 0 0 {name=MI2c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l57 lab=g2}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l58 lab=fb2}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 940 -250 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -330 0 0 {name=MI2d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -360 0 1 {name=l61 lab=g2}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l62 lab=fb2}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP2 model=cap_mim_m3_1 W=2.40 L=2.40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l65 lab=a2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l66 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CN2 model=cap_mim_m3_1 W=2.40 L=2.40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l67 lab=b2}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l68 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MS2 L=0.15 W=2.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l69 lab=a2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l70 lab=g2}
C {devices/lab_pin.sym} 920 130 0 1 {name=l71 lab=b2}
C {devices/lab_pin.sym} 920 100 0 1 {name=l72 lab=vss}
T {CP2/CN2: 2.40u x 2.40u MIM (4 LSB); MS2: W=2.8u L=0.15u nf=1 -- Ron x C as every bit} 780 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=MI3a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l73 lab=fb3}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l74 lab=ftune3}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -330 0 0 {name=MI3b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l77 lab=fb3}
C {devices/lab_pin.sym} 1180 -330 0 0 {name=l78 lab=ftune3}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -250 0 0 {name=MI3c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -280 0 1 {name=l81 lab=g3}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l82 lab=fb3}
C {devices/lab_pin.sym} 1340 -220 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -330 0 0 {name=MI3d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l85 lab=g3}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l86 lab=fb3}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CP3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l89 lab=a3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l90 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CN3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l91 lab=b3}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l92 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MS3 L=0.15 W=5.6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l93 lab=a3}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l94 lab=g3}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l95 lab=b3}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l96 lab=vss}
T {CP3/CN3: 3.39u x 3.39u MIM (8 LSB); MS3: W=5.6u L=0.15u nf=2, 2.8u fingers -- Ron x C as every bit} 1180 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MI4a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l97 lab=fb4}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l98 lab=ftune4}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -330 0 0 {name=MI4b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l101 lab=fb4}
C {devices/lab_pin.sym} 1580 -330 0 0 {name=l102 lab=ftune4}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -250 0 0 {name=MI4c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -280 0 1 {name=l105 lab=g4}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l106 lab=fb4}
C {devices/lab_pin.sym} 1740 -220 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -330 0 0 {name=MI4d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -360 0 1 {name=l109 lab=g4}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l110 lab=fb4}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1740 -330 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CP4 model=cap_mim_m3_1 W=4.80 L=4.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l113 lab=a4}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l114 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 0 0 {name=CN4 model=cap_mim_m3_1 W=4.80 L=4.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l115 lab=b4}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l116 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MS4 L=0.15 W=11.2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l117 lab=a4}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l118 lab=g4}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l119 lab=b4}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l120 lab=vss}
T {CP4/CN4: 4.80u x 4.80u MIM (16 LSB); MS4: W=11.2u L=0.15u nf=4, 2.8u fingers -- Ron x C as every bit} 1580 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MI5a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l121 lab=fb5}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l122 lab=ftune5}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -330 0 0 {name=MI5b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -360 0 1 {name=l125 lab=fb5}
C {devices/lab_pin.sym} 1980 -330 0 0 {name=l126 lab=ftune5}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -250 0 0 {name=MI5c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -280 0 1 {name=l129 lab=g5}
C {devices/lab_pin.sym} 2100 -250 0 0 {name=l130 lab=fb5}
C {devices/lab_pin.sym} 2140 -220 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2140 -250 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -330 0 0 {name=MI5d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l133 lab=g5}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l134 lab=fb5}
C {devices/lab_pin.sym} 2140 -300 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2140 -330 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CP5 model=cap_mim_m3_1 W=6.79 L=6.79 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l137 lab=a5}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l138 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=CN5 model=cap_mim_m3_1 W=6.79 L=6.79 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l139 lab=b5}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l140 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MS5 L=0.15 W=22.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l141 lab=a5}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l142 lab=g5}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l143 lab=b5}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l144 lab=vss}
T {CP5/CN5: 6.79u x 6.79u MIM (32 LSB); MS5: W=22.4u L=0.15u nf=8, 2.8u fingers -- Ron x C as every bit} 1980 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MI6a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l145 lab=fb6}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l146 lab=ftune6}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -330 0 0 {name=MI6b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -360 0 1 {name=l149 lab=fb6}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=l150 lab=ftune6}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -250 0 0 {name=MI6c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -280 0 1 {name=l153 lab=g6}
C {devices/lab_pin.sym} 2500 -250 0 0 {name=l154 lab=fb6}
C {devices/lab_pin.sym} 2540 -220 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2540 -250 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -330 0 0 {name=MI6d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -360 0 1 {name=l157 lab=g6}
C {devices/lab_pin.sym} 2500 -330 0 0 {name=l158 lab=fb6}
C {devices/lab_pin.sym} 2540 -300 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2540 -330 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CP6 model=cap_mim_m3_1 W=9.60 L=9.60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l161 lab=a6}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l162 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=CN6 model=cap_mim_m3_1 W=9.60 L=9.60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=l163 lab=b6}
C {devices/lab_pin.sym} 2640 30 0 0 {name=l164 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MS6 L=0.15 W=44.8 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l165 lab=a6}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l166 lab=g6}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l167 lab=b6}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l168 lab=vss}
T {CP6/CN6: 9.60u x 9.60u MIM (64 LSB); MS6: W=44.8u L=0.15u nf=16, 2.8u fingers -- Ron x C as every bit} 2380 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MI7a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -280 0 1 {name=l169 lab=fb7}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l170 lab=ftune7}
C {devices/lab_pin.sym} 2820 -220 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -330 0 0 {name=MI7b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l173 lab=fb7}
C {devices/lab_pin.sym} 2780 -330 0 0 {name=l174 lab=ftune7}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -250 0 0 {name=MI7c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -280 0 1 {name=l177 lab=g7}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l178 lab=fb7}
C {devices/lab_pin.sym} 2940 -220 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2940 -250 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -330 0 0 {name=MI7d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -360 0 1 {name=l181 lab=g7}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l182 lab=fb7}
C {devices/lab_pin.sym} 2940 -300 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2940 -330 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CP7 model=cap_mim_m3_1 W=13.58 L=13.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l185 lab=a7}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l186 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 0 0 0 {name=CN7 model=cap_mim_m3_1 W=13.58 L=13.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -30 0 0 {name=l187 lab=b7}
C {devices/lab_pin.sym} 3040 30 0 0 {name=l188 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MS7 L=0.15 W=89.6 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l189 lab=a7}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l190 lab=g7}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l191 lab=b7}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l192 lab=vss}
T {CP7/CN7: 13.58u x 13.58u MIM (128 LSB); MS7: W=89.6u L=0.15u nf=32, 2.8u fingers -- Ron x C as every bit} 2780 180 0 0 0.18 0.18 {}
