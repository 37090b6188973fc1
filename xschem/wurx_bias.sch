v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_bias -- mirrors the bench's 20 uA (into iref) to the blocks: 20 uA sourced into each ib_* port,
where each block makes its own bias from an NMOS diode. Plain mirrors: no self-biased loop, no feedback amplifier,
so nothing here needs a start-up circuit. The StrongARM comparator is clocked and takes no bias.} -600 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -600 -480 0 0 {name=p2 lab=ib_lna}
C {devices/iopin.sym} -600 -460 0 0 {name=p3 lab=ib_dac}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=ib_pk}
C {devices/iopin.sym} -600 -420 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MN0: W=4u L=2u -- diode of the bench's 20 uA (Vgs ~0.65 V); L=2u for mirror accuracy} 60 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {MN1: W=4u L=2u -- 1:1 copy into the PMOS diode} 360 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP0 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 lab=pg}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {MP0: W=8u L=2u -- PMOS diode, Vsg ~0.75 V at 20 uA} 360 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l13 lab=ib_lna}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
T {MP1: W=8u L=2u -- 20 uA into ib_lna; >1 V of Vsd headroom into the block's NMOS diode} 660 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l17 lab=ib_dac}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l20 lab=vdd}
T {MP2: W=8u L=2u -- 20 uA into ib_dac; >1 V of Vsd headroom into the block's NMOS diode} 960 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l21 lab=ib_pk}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l24 lab=vdd}
T {MP3: W=8u L=2u -- 20 uA into ib_pk; >1 V of Vsd headroom into the block's NMOS diode} 1260 -220 0 0 0.18 0.18 {}
C {devices/capa.sym} 600 100 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 600 70 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 600 130 0 0 {name=l26 lab=vss}
T {CW1: 20 fF -- wire load, est.: PMOS gate line to the three outputs} 640 80 0 0 0.18 0.18 {}
T {~1.05 V} 340 -260 0 0 0.2 0.2 {layer=8}
T {~0.65 V} 40 -60 0 0 0.2 0.2 {layer=8}
