v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_pair -- cross-coupled NMOS pair, the tank's MIM capacitors and the calibration kick.
The coils (wurx_coil, 2.0 nH, Q 10, VDD to tp and tn) sit outside; the tail current comes from wurx_qdac.
Per node: G_tank = 1/(Q^2 Rs) ~ 3.2 mS, so the pair needs gm ~3 mS a side to oscillate.} -400 -420 0 0 0.3 0.3 {}
T {M1/M2: W=20u L=0.15u nf=4 -- critical tail 0.46 mA at tt (gm ~3.0 mS a side), 1.09 mA at ss_hot, 0.15 mA at ff_cold
(tank bench): inside the 2.02 mA DAC with one LSB of G_net >= 69 uS everywhere (R7 wants >= 40 uS). W=40u put the
LSB at 215 uS at tt, W=16u let gm flatten at ss_hot (32 uS an LSB). Minimum L for the least Cgs per gm.
Separate instances so that each half draws its own mismatch.} -400 -300 0 0 0.25 0.25 {}
T {C1/C2: 25.7u x 25.7u MIM, 1.33 pF at tt -- the fixed part of the tank: with the frequency trim (wurx_ftune)
all off, ss_hot (MIM high, 85 C) rings about 50 MHz above 2.44 GHz, and the trim's code for 2.44 GHz sits about
30 codes from either end at the four corners (extracted core, whole receiver); 31u put every corner's resonance
below the band (extracted core: tt 2.358, ss_hot 2.225 GHz). Bottom plate on vss.} -400 -220 0 0 0.25 0.25 {}
T {C3: 1u x 1u MIM, 2.6 fF (the smallest MIM) -- a 1.8 V step on kd leaves 1.8 x 2.6f / 2.1p ~ 2.3 mV on tp,
the search's start amplitude, far below the trip level. Its bottom plate is driven by MK2a/b, not by the port.} -400 -150 0 0 0.25 0.25 {}
T {~1.5 V} 160 -80 0 0 0.2 0.2 {layer=8}
T {~0.95 V, 0.46 mA at the threshold} 160 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=M1 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l1 lab=tp}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=tn}
C {devices/lab_pin.sym} 80 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=tn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=tp}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=25.7 L=25.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=tp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C2 model=cap_mim_m3_1 W=25.7 L=25.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 480 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l13 lab=tp}
C {devices/lab_pin.sym} 560 30 0 0 {name=l14 lab=kd}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -300 120 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -300 140 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=kick}
C {devices/iopin.sym} -300 180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MK1a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 1 {name=l20 lab=kb}
C {devices/lab_pin.sym} 680 80 0 0 {name=l21 lab=kick}
C {devices/lab_pin.sym} 720 110 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 720 80 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MK1b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l24 lab=kb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 lab=kick}
C {devices/lab_pin.sym} 720 30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MK2a L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 1 {name=l28 lab=kd}
C {devices/lab_pin.sym} 880 80 0 0 {name=l29 lab=kb}
C {devices/lab_pin.sym} 920 110 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MK2b L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l32 lab=kd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l33 lab=kb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l35 lab=vdd}
T {MK1a/b: W=0.65u/1.3u L=0.15u -- kick's input inverter, minimum logic: one gate load on the port, like every
digital input of the core} 640 140 0 0 0.2 0.2 {}
T {MK2a/b: W=0.65u/1.3u L=0.15u -- drives C3's bottom plate (2.6 fF and a few fF of wire) rail to rail from the
core's own vdd and vss: an edge of some tens of ps instead of the bench's 200 ps bridge; in phase with kick} 640 180 0 0 0.2 0.2 {}
