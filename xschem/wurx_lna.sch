v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_lna -- inductively degenerated cascode LNA, single-ended, with the kit's analog pad and ESD diodes.
Outside the cell: Lg (off-chip wurx_coil, L=9n Q=30) from the receiver's RF pin to rfin; Ls (on-chip wurx_coil, L=2.5n Q=10) from ls to vss.
out drives tank node tp (DC at VDD through the 2 nH tank coil); outd is an idle twin on tn so both tank nodes see about the same capacitance.
Match: rfin carries ~0.25 pF of pad, ESD and wiring ahead of the gate branch, so a series Lg meets a real part of 25 to 31 ohm, not 50
(doc/failures_lna.md); S11 <= -8 dB needs only 22 to 116 ohm. Input Q ~1.6 (Lg's reactance over the loop's resistance).
s11 bench, schematic: worst S11 over 2.40-2.48 GHz -11.1 (ss_hot) to -13.2 dB (tt) at the four corners; Gm_eff 23 mS at tt (19 to 28 mS);
S11 stays below -8 dB at every corner for C3 between 65 and 160 fF.
Figures on this sheet are from the schematic: the s11 bench (benches/s11.sp) at tt unless a corner is named, its operating point and
AC runs of the same circuit with the tank node driven; "sizing sweep" figures are from that circuit with one size changed.} -560 -1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m5.sym} -480 -300 0 0 {name=R1 W=253 L=0.1 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l2 lab=pcore}
C {devices/capa.sym} -360 -200 0 0 {name=C3 m=1 value=130f footprint=1206 device="pad capacitance, est."}
C {devices/lab_pin.sym} -360 -230 0 0 {name=l3 lab=pcore}
C {devices/lab_pin.sym} -360 -170 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/diode.sym} -280 -200 0 0 {name=D1 model=diode_pw2nd_05v5 area=50 perim=102 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l5 lab=pcore}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/diode.sym} -200 -200 0 0 {name=D2 model=diode_pd2nw_05v5 area=50 perim=102 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l8 lab=pcore}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -300 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l9 lab=g}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l10 lab=pcore}
C {sky130_fd_pr/res_high_po.sym} 120 -180 0 0 {name=R2 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l11 lab=g}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l12 lab=ib}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -180 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -180 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l16 lab=ib}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l17 lab=ib}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M1 L=0.15 W=222 nf=74 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l20 lab=mid}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l22 lab=ls}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2 L=0.3 W=105 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l24 lab=out}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l26 lab=mid}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l27 lab=vss}
T {tp at VDD} 640 -345 0 0 0.2 0.2 {layer=8}
T {mid 0.82 V} 640 -235 0 0 0.2 0.2 {layer=8}
T {g 0.74 V, ls 6 mV, 1.49 mA (tt)} 640 -125 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M4 L=0.15 W=222 nf=74 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l28 lab=midd}
C {devices/lab_pin.sym} 580 60 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 620 90 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=M5 L=0.3 W=105 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l32 lab=outd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 lab=midd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l35 lab=vss}
T {midd ~1.40 V, no current} 640 -15 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} -480 160 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} -480 130 0 0 {name=l36 lab=g}
C {devices/lab_pin.sym} -480 190 0 0 {name=l37 lab=vss}
C {devices/capa.sym} -400 160 0 0 {name=C5 m=1 value=15f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} -400 130 0 0 {name=l38 lab=ls}
C {devices/lab_pin.sym} -400 190 0 0 {name=l39 lab=vss}
C {devices/capa.sym} -320 160 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} -320 130 0 0 {name=l40 lab=out}
C {devices/lab_pin.sym} -320 190 0 0 {name=l41 lab=vss}
C {devices/capa.sym} -240 160 0 0 {name=C7 m=1 value=10f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} -240 130 0 0 {name=l42 lab=outd}
C {devices/lab_pin.sym} -240 190 0 0 {name=l43 lab=vss}
C {devices/capa.sym} -160 160 0 0 {name=C8 m=1 value=20f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} -160 130 0 0 {name=l44 lab=pcore}
C {devices/lab_pin.sym} -160 190 0 0 {name=l45 lab=vss}
T {R1: metal-5, W=253 L=0.1 -- the kit's analog pad cell (sky130_ef_io__analog_noesd_pad) as drawn: ~11 uohm from rfin (the pad) to pcore.} -560 -1330 0 0 0.2 0.2 {}
T {C3: 130 fF -- pad capacitance, est. from the pad cell's geometry and magic's sky130A coefficients: the met3 feed under the
padframe's met4 rails (~1000 um2 x 84 aF/um2), the 55 x 65 um met5 pad over deep n-well (~32 fF with fringe), via stack and met3 grid (~15 fF).} -560 -1294 0 0 0.2 0.2 {}
T {D1/D2: diode_pw2nd_05v5 to vss, diode_pd2nw_05v5 to vdd, area=50 perim=102 -- the geometry of the kit's smallest ESD pad
(sky130_ef_io__analog_minesd_pad) in the 1.8 V diodes: 71 fF (at 0 V) + 30 fF (1.8 V reverse) at tt, counted in the match.} -560 -1238 0 0 0.2 0.2 {}
T {C1: 40 x 40 um MIM, 3.2 pF -- DC block (rfin sits at 0 V through Lg, the gate at 0.74 V): -20 ohm at 2.44 GHz, small beside the
gate branch (~-150 ohm); in the sizing sweep the best worst-corner S11 with a 28 x 28 um block (1.6 pF) was 0.8 dB worse.
Bottom plate on pcore (C8).} -560 -1182 0 0 0.2 0.2 {}
T {R2: res_high_po W=0.69 L=40, ~19 kohm -- carries the mirror's DC to the gate; over 40x the gate node's impedance (~0.4 kohm), so it takes
little signal; its noise current is filtered by C2.} -560 -1106 0 0 0.2 0.2 {}
T {C2: 20 x 20 um MIM, 0.8 pF -- RF ground at the mirror node (80 ohm at 2.44 GHz against R2), so the gate sees R2 alone
and M3's noise is filtered before it reaches the gate.} -560 -1050 0 0 0.2 0.2 {}
T {M3: W=3 L=0.15 nf=1 -- one of M1's 3 um fingers: 20 uA of ib, 74 fingers in M1, 1.49 mA at tt (M1's larger Vds,
0.82 V against 0.74 V, adds ~1%); 1.31 mA at ss_cold to 1.64 mA at ff_cold, gm following.} -560 -994 0 0 0.2 0.2 {}
T {M1: W=222 L=0.15 nf=74 (3 um fingers) -- 1.5 mA in moderate inversion: gm 23 mS (gm/Id 15), Cgg 0.15 pF at tt. Wide on purpose: the gate
branch must hold a capacitance comparable to the ~0.25 pF at rfin, else no series Lg reaches the real part (W=84 gave at most 22 ohm at rfin).
Minimum L for the least Cgs per gm. Ls (2.5 nH) sets the real part; in the sizing sweep 2 nH gave about 10% more Gm_eff and about 1 dB less
worst-corner S11 margin. 74 fingers set 1.5 mA from the 20 uA reference through M3.} -560 -938 0 0 0.2 0.2 {}
T {M2: W=105 L=0.3 nf=35, gate at vdd -- cascode, M1's 3 um finger. L=0.3 for reverse isolation: tank to RF pin -62 dB at tt
(-49 dB at L=0.15), out loads tp with 0.05 mS (0.20 mS at L=0.15), and near the tank's threshold (0.46 mA tail, tt) S11 stays
at -12.7 dB where L=0.15 fell to -10.2 dB; it costs 7% of Gm_eff. About half of M1's width: out is 62 fF on tp with C6 (the tank
bench assumed 60 fF). M1's Vds is 0.64 V at ss_cold, 1.62 V.} -560 -842 0 0 0.2 0.2 {}
T {M4/M5: same devices as M1/M2 -- the idle cascode on tn: M4's gate on vss (off, no current), M5's gate at vdd, so outd
loads tn as out loads tp: 59 fF on tn against 62 fF on tp at tt (the active cascode adds 3 fF and 0.05 mS).} -560 -746 0 0 0.2 0.2 {}
T {C4..C8: wire load, est. -- g: 5 fF (C1 to M1's gate); ls: 15 fF (source strap to the Ls coil);
out/outd: 10 fF each (cascode drains to the tank nets; the tank's own 50 fF is in wurx_pair);
pcore: 20 fF (C1's met3 bottom plate, 1600 um2 x 12.4 aF/um2, which the kit's MIM model leaves out, and the pad-to-C1 route).} -560 -690 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -20 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -600 0 0 0 {name=p2 lab=ls}
C {devices/iopin.sym} -600 20 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -600 40 0 0 {name=p4 lab=outd}
C {devices/iopin.sym} -600 60 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -600 80 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 100 0 0 {name=p7 lab=vss}
