v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_qdac -- quench DAC: 6-bit binary-weighted NMOS sinks (32 uA unit, 2.016 mA full scale) steered by
code into tail, q_off steering all of it to vdd, and the shaped ramp: a slope current charges a MIM from
the start level vst while ramp_en is high, and the ramp voltage drives three binary ramp sinks on tail
(square law: slow first, then fast) enabled by rh. Ramp reset to vst while ramp_en is low.
Each digital input enters through this cell's own inverter pair.} -600 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=code5}
C {devices/iopin.sym} -600 -480 0 0 {name=p2 lab=code4}
C {devices/iopin.sym} -600 -460 0 0 {name=p3 lab=code3}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=code2}
C {devices/iopin.sym} -600 -420 0 0 {name=p5 lab=code1}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=code0}
C {devices/iopin.sym} -600 -380 0 0 {name=p7 lab=rh2}
C {devices/iopin.sym} -600 -360 0 0 {name=p8 lab=rh1}
C {devices/iopin.sym} -600 -340 0 0 {name=p9 lab=rh0}
C {devices/iopin.sym} -600 -320 0 0 {name=p10 lab=q_off}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=ramp_en}
C {devices/iopin.sym} -600 -280 0 0 {name=p12 lab=tail}
C {devices/iopin.sym} -600 -260 0 0 {name=p13 lab=ib}
C {devices/iopin.sym} -600 -240 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -600 -220 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MB0 L=1 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vss}
T {MB0: W=5.5u L=1u -- diode of the 20 uA from wurx_bias; 5.5u (not 5u) takes out the sinks' higher Vds (0.9 V against 0.62 V), which read 35.5 uA a unit with 5u (qdac bench); L=1u for matching and output resistance} -140 -320 0 0 0.18 0.18 {}
T {~0.62 V} -160 -350 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS0 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l5 lab=s0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 120 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l8 lab=vss}
T {MS0: W=8u L=1u nf=1 -- 32 uA, 2^0 units of 32 uA (1.6x MB0 a unit); Vdsat ~0.17 V} 160 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MW0 L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l9 lab=isum}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l10 lab=cd0}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l11 lab=s0}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l12 lab=vss}
T {MW0: W=0.65u L=0.15u -- bit switch, ~30 mV at 32 uA (Ron ~938 ohm)} 160 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MI0a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l13 lab=cb0}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l14 lab=code0}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -330 0 0 {name=MI0b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l17 lab=cb0}
C {devices/lab_pin.sym} 80 -330 0 0 {name=l18 lab=code0}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 -250 0 0 {name=MI0c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l21 lab=cd0}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l22 lab=cb0}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -330 0 0 {name=MI0d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l25 lab=cd0}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l26 lab=cb0}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MS1 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 1 {name=l29 lab=s1}
C {devices/lab_pin.sym} 340 100 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 380 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 380 100 0 1 {name=l32 lab=vss}
T {MS1: W=16u L=1u nf=2 -- 64 uA, 2^1 units of 32 uA (1.6x MB0 a unit); Vdsat ~0.17 V} 420 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -40 0 0 {name=MW1 L=0.15 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l33 lab=isum}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l34 lab=cd1}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l35 lab=s1}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l36 lab=vss}
T {MW1: W=1.25u L=0.15u -- bit switch, ~30 mV at 64 uA (Ron ~469 ohm)} 420 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -250 0 0 {name=MI1a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -280 0 1 {name=l37 lab=cb1}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l38 lab=code1}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -330 0 0 {name=MI1b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l41 lab=cb1}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l42 lab=code1}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -250 0 0 {name=MI1c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l45 lab=cd1}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l46 lab=cb1}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 500 -250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -330 0 0 {name=MI1d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -360 0 1 {name=l49 lab=cd1}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l50 lab=cb1}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MS2 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l53 lab=s2}
C {devices/lab_pin.sym} 600 100 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 640 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 640 100 0 1 {name=l56 lab=vss}
T {MS2: W=32u L=1u nf=4 -- 128 uA, 2^2 units of 32 uA (1.6x MB0 a unit); Vdsat ~0.17 V} 680 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 0 {name=MW2 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l57 lab=isum}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l58 lab=cd2}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l59 lab=s2}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l60 lab=vss}
T {MW2: W=2.5u L=0.15u -- bit switch, ~30 mV at 128 uA (Ron ~234 ohm)} 680 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=MI2a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -280 0 1 {name=l61 lab=cb2}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l62 lab=code2}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -330 0 0 {name=MI2b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l65 lab=cb2}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l66 lab=code2}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 -250 0 0 {name=MI2c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -280 0 1 {name=l69 lab=cd2}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l70 lab=cb2}
C {devices/lab_pin.sym} 760 -220 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 760 -250 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -330 0 0 {name=MI2d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -360 0 1 {name=l73 lab=cd2}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l74 lab=cb2}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MS3 L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l77 lab=s3}
C {devices/lab_pin.sym} 860 100 0 0 {name=l78 lab=ib}
C {devices/lab_pin.sym} 900 130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 900 100 0 1 {name=l80 lab=vss}
T {MS3: W=64u L=1u nf=8 -- 256 uA, 2^3 units of 32 uA (1.6x MB0 a unit); Vdsat ~0.17 V} 940 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -40 0 0 {name=MW3 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l81 lab=isum}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l82 lab=cd3}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l83 lab=s3}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l84 lab=vss}
T {MW3: W=5u L=0.15u -- bit switch, ~30 mV at 256 uA (Ron ~117 ohm)} 940 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -250 0 0 {name=MI3a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l85 lab=cb3}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l86 lab=code3}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -330 0 0 {name=MI3b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l89 lab=cb3}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l90 lab=code3}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MI3c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l93 lab=cd3}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l94 lab=cb3}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -330 0 0 {name=MI3d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l97 lab=cd3}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l98 lab=cb3}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MS4 L=1 W=128 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l101 lab=s4}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l104 lab=vss}
T {MS4: W=128u L=1u nf=16 -- 512 uA, 2^4 units of 32 uA (1.6x MB0 a unit); Vdsat ~0.17 V} 1200 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -40 0 0 {name=MW4 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l105 lab=isum}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l106 lab=cd4}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l107 lab=s4}
C {devices/lab_pin.sym} 1160 -40 0 1 {name=l108 lab=vss}
T {MW4: W=10u L=0.15u -- bit switch, ~30 mV at 512 uA (Ron ~59 ohm)} 1200 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -250 0 0 {name=MI4a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l109 lab=cb4}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l110 lab=code4}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -330 0 0 {name=MI4b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l113 lab=cb4}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l114 lab=code4}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -250 0 0 {name=MI4c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l117 lab=cd4}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l118 lab=cb4}
C {devices/lab_pin.sym} 1280 -220 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -330 0 0 {name=MI4d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -360 0 1 {name=l121 lab=cd4}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l122 lab=cb4}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MS5 L=1 W=256 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l125 lab=s5}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l126 lab=ib}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l128 lab=vss}
T {MS5: W=256u L=1u nf=32 -- 1024 uA, 2^5 units of 32 uA (1.6x MB0 a unit); Vdsat ~0.17 V} 1460 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MW5 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l129 lab=isum}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l130 lab=cd5}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l131 lab=s5}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l132 lab=vss}
T {MW5: W=20u L=0.15u -- bit switch, ~30 mV at 1024 uA (Ron ~29 ohm)} 1460 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MI5a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l133 lab=cb5}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l134 lab=code5}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -330 0 0 {name=MI5b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l137 lab=cb5}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=l138 lab=code5}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -250 0 0 {name=MI5c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -280 0 1 {name=l141 lab=cd5}
C {devices/lab_pin.sym} 1500 -250 0 0 {name=l142 lab=cb5}
C {devices/lab_pin.sym} 1540 -220 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1540 -250 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -330 0 0 {name=MI5d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -360 0 1 {name=l145 lab=cd5}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l146 lab=cb5}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1540 -330 0 1 {name=l148 lab=vdd}
T {MI*: input inverter pairs, W=0.65u/1.3u L=0.15u -- minimum logic, under 0.5 ns into the largest switch gate (~40 fF)} 100 -400 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MON L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l149 lab=tail}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l150 lab=qb}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l151 lab=isum}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l152 lab=vss}
T {MON: W=40u L=0.15u nf=4 -- passes up to 2 mA to tail with ~15 mV drop (Ron ~8 ohm); off in slot 0} 1860 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MDP L=0.15 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l154 lab=qd}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l155 lab=isum}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l156 lab=vss}
T {MDP: W=20u L=0.15u nf=2 -- dump: q_off steers the code's current to vdd, so the sinks stay saturated} 1860 -320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=MQa L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l157 lab=qb}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l158 lab=q_off}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -330 0 0 {name=MQb L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -360 0 1 {name=l161 lab=qb}
C {devices/lab_pin.sym} 2080 -330 0 0 {name=l162 lab=q_off}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -250 0 0 {name=MQc L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -280 0 1 {name=l165 lab=qd}
C {devices/lab_pin.sym} 2200 -250 0 0 {name=l166 lab=qb}
C {devices/lab_pin.sym} 2240 -220 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2240 -250 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -330 0 0 {name=MQd L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -360 0 1 {name=l169 lab=qd}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l170 lab=qb}
C {devices/lab_pin.sym} 2240 -300 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2240 -330 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MN1 L=2.7 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 1 {name=l173 lab=pb}
C {devices/lab_pin.sym} -220 500 0 0 {name=l174 lab=ib}
C {devices/lab_pin.sym} -180 530 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} -180 500 0 1 {name=l176 lab=vss}
T {MN1: W=1u L=2.7u -- 20 uA x (1/2.7)/5.5 = 1.35 uA for the slope mirror} -140 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 380 0 0 {name=MP0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 350 0 1 {name=l177 lab=pb}
C {devices/lab_pin.sym} -220 380 0 0 {name=l178 lab=pb}
C {devices/lab_pin.sym} -180 410 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} -180 380 0 1 {name=l180 lab=vdd}
T {MP0: W=2u L=2u -- PMOS diode of the slope current} -140 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=MP1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 350 0 1 {name=l181 lab=sl}
C {devices/lab_pin.sym} 80 380 0 0 {name=l182 lab=pb}
C {devices/lab_pin.sym} 120 410 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 120 380 0 1 {name=l184 lab=vdd}
T {MP1: W=2u L=2u -- slope current 1.35 uA into the ramp MIM} 160 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 380 0 0 {name=MP2 L=12 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 1 {name=l185 lab=vst}
C {devices/lab_pin.sym} 380 380 0 0 {name=l186 lab=pb}
C {devices/lab_pin.sym} 420 410 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 420 380 0 1 {name=l188 lab=vdd}
T {MP2: W=0.5u L=12u -- ~0.07 uA into the start-level replica: rh=7 then stands at ~1 uA, 3% of an LSB} 460 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l189 lab=vramp}
C {devices/lab_pin.sym} 80 520 0 0 {name=l190 lab=rb}
C {devices/lab_pin.sym} 120 550 0 1 {name=l191 lab=sl}
C {devices/lab_pin.sym} 120 520 0 1 {name=l192 lab=vdd}
T {MP3: W=1u L=0.15u -- slope switch, on while ramp_en is high} 160 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MR0 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l193 lab=vst}
C {devices/lab_pin.sym} 380 520 0 0 {name=l194 lab=vst}
C {devices/lab_pin.sym} 420 550 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 420 520 0 1 {name=l196 lab=vss}
T {MR0: W=1u L=1u -- the sinks' device at ~0.07 uA/um: the ramp starts ~0.2 V below ib, where the units just conduct} 460 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 1 {name=l197 lab=vramp}
C {devices/lab_pin.sym} 680 520 0 0 {name=l198 lab=rb}
C {devices/lab_pin.sym} 720 550 0 1 {name=l199 lab=vst}
C {devices/lab_pin.sym} 720 520 0 1 {name=l200 lab=vss}
T {MN2: W=1u L=0.15u -- ramp reset to vst while ramp_en is low} 760 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 520 0 0 {name=CR model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 490 0 0 {name=l201 lab=vramp}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l202 lab=vss}
T {CR: 31.5u x 31.5u MIM, 2.0 pF -- 1.35 uA / 2 pF = 0.68 V/us: the ramp climbs the ~0.2 V from vst to ib in ~300 ns, so at the strobe
 a unit runs near its mirror point, 3/8 of the DAC's 32 uA unit: ~12 uA, tracking the LSB over corners (a unit at L=1.4u and a fixed
 overdrive spread 3.3x, ss_hot to ff_cold). One step of rh is then ~1.2 Np of regeneration at a park near the threshold (tt)} 1040 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=MU0 L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l203 lab=r0}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l204 lab=vramp}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l206 lab=vss}
T {MU0: W=3u L=1u -- ramp unit x1, the DAC sink's device: ~12 uA at the strobe; rh=7 gives ~2.6 LSB of current,
 enough to regenerate a '1' parked a full LSB below} 1360 600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MH0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l207 lab=tail}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l208 lab=hd0}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l209 lab=r0}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l210 lab=vss}
T {MH0: W=1u L=0.15u -- ramp unit switch} 1360 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MJ0a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l211 lab=hb0}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l212 lab=rh0}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 170 0 0 {name=MJ0b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l215 lab=hb0}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l216 lab=rh0}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 250 0 0 {name=MJ0c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 220 0 1 {name=l219 lab=hd0}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l220 lab=hb0}
C {devices/lab_pin.sym} 1440 280 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 170 0 0 {name=MJ0d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 140 0 1 {name=l223 lab=hd0}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l224 lab=hb0}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 620 0 0 {name=MU1 L=1 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 590 0 1 {name=l227 lab=r1}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l228 lab=vramp}
C {devices/lab_pin.sym} 1580 650 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1580 620 0 1 {name=l230 lab=vss}
T {MU1: W=6u L=1u -- ramp unit x2, the DAC sink's device: ~24 uA at the strobe; rh=7 gives ~2.6 LSB of current,
 enough to regenerate a '1' parked a full LSB below} 1620 600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l231 lab=tail}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l232 lab=hd1}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l233 lab=r1}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l234 lab=vss}
T {MH1: W=1u L=0.15u -- ramp unit switch} 1620 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 250 0 0 {name=MJ1a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l235 lab=hb1}
C {devices/lab_pin.sym} 1540 250 0 0 {name=l236 lab=rh1}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 170 0 0 {name=MJ1b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l239 lab=hb1}
C {devices/lab_pin.sym} 1540 170 0 0 {name=l240 lab=rh1}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 250 0 0 {name=MJ1c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l243 lab=hd1}
C {devices/lab_pin.sym} 1660 250 0 0 {name=l244 lab=hb1}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 170 0 0 {name=MJ1d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l247 lab=hd1}
C {devices/lab_pin.sym} 1660 170 0 0 {name=l248 lab=hb1}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 620 0 0 {name=MU2 L=1 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 590 0 1 {name=l251 lab=r2}
C {devices/lab_pin.sym} 1800 620 0 0 {name=l252 lab=vramp}
C {devices/lab_pin.sym} 1840 650 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1840 620 0 1 {name=l254 lab=vss}
T {MU2: W=12u L=1u -- ramp unit x4, the DAC sink's device: ~48 uA at the strobe; rh=7 gives ~2.6 LSB of current,
 enough to regenerate a '1' parked a full LSB below} 1880 600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=MH2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l255 lab=tail}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l256 lab=hd2}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l257 lab=r2}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l258 lab=vss}
T {MH2: W=1u L=0.15u -- ramp unit switch} 1880 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 250 0 0 {name=MJ2a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l259 lab=hb2}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l260 lab=rh2}
C {devices/lab_pin.sym} 1840 280 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 170 0 0 {name=MJ2b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 140 0 1 {name=l263 lab=hb2}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l264 lab=rh2}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 250 0 0 {name=MJ2c L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 220 0 1 {name=l267 lab=hd2}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l268 lab=hb2}
C {devices/lab_pin.sym} 1960 280 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 1960 250 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 170 0 0 {name=MJ2d L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 140 0 1 {name=l271 lab=hd2}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l272 lab=hb2}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1960 170 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MRa L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l275 lab=rb}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l276 lab=ramp_en}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l277 lab=vss}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 170 0 0 {name=MRb L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 140 0 1 {name=l279 lab=rb}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l280 lab=ramp_en}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l282 lab=vdd}
C {devices/capa.sym} 2400 -150 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 2400 -180 0 0 {name=l283 lab=tail}
C {devices/lab_pin.sym} 2400 -120 0 0 {name=l284 lab=vss}
T {CW1: 30 fF -- wire load, est.: tail from the pair's sources to the switch array} 2440 -170 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 0 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l285 lab=ib}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l286 lab=vss}
T {CW2: 20 fF -- wire load, est.: the sinks' gate line along the array} 2440 -20 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 150 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 2400 120 0 0 {name=l287 lab=vramp}
C {devices/lab_pin.sym} 2400 180 0 0 {name=l288 lab=vss}
T {CW3: 10 fF -- wire load, est.: ramp line to the units} 2440 130 0 0 0.18 0.18 {}
T {~0.9 V (tail at the park, tt)} 1850 -200 0 0 0.2 0.2 {layer=8}
