v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_pkdet -- differential NMOS peak detector with its replica (Hou, Super-regenerative Receiver for UWB-FM, 5.3 and Fig. 5.10).
MF1/MF2 follow tp and tn onto the hold node s; the sinks discharge it, so s tracks the envelope's peaks.
MF3/MF4, the replica, sit at the tank's quiet level with the same sink and capacitance: vref. Their gates take the
tank's DC level through RCA/RCB (the RF cancels at their midpoint vcm; C8 filters what is left), so vref follows the
coil's drop below VDD and the trip does not.
vpk is s moved down by the sink current through R1 (~4.7 mV): the fixed part of the chain's trip level, set by
a bias current and a poly resistor; the comparator's small width ratio adds 1.3-3.4 mV (wurx_comp).
vpk - vref = (rise of s) - 10 uA x R1. Weak inversion: the rise of s is Ut ln I0(A / n Ut), ~A^2 / (4 n Ut) below
n Ut: 0.23 A at 50 mV, 0.38 A at 100 mV, 0.53 A at 200 mV a node (gain_50/100/200, bench detect, tt, schematic).
The chain trips at 42 mV a node at tt, 36-45 mV over the four corners, the same within 0.5 mV with the tank
0 or 30 mV below VDD (trip_mv, trip_dcm30_mv): under the pair's limit cycle at the ramp's top (50-110 mV).
An envelope follower, not a peak hold: s decays at ~18 mV/ns, so it follows the ramp's growth with ~2 mV lag;
it does not hold a peak for 800 ns (droop_mv in bench detect). pk_rst (active high) enters through MI1,
MI2 re-inverts it; MSW then adds a 40 uA sink that clears s in slot 0.} -200 -1100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -820 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 -800 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -200 -780 0 0 {name=p3 lab=vpk}
C {devices/iopin.sym} -200 -760 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -200 -740 0 0 {name=p5 lab=pk_rst}
C {devices/iopin.sym} -200 -720 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -200 -700 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -680 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MF1 L=0.2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l2 lab=tp}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -800 0 0 {name=MF2 L=0.2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -830 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 430 -800 0 0 {name=l6 lab=tn}
C {devices/lab_pin.sym} 470 -770 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 470 -800 0 1 {name=l8 lab=vss}
T {MF1/MF2: W=20u L=0.2u nf=4 -- 5 uA each at quiet, deep weak inversion (IC ~0.06): the exponential law gives
the gain above. Area 4 um2: sigma(Vt) 2.5 mV a device with Avt 5 mV um; the kit's weak-inversion mismatch
(vth0 and voff terms) is nearer 8 mV um, ~4 mV; six mismatch samples of bench detect at tt: dv0_mv 3.4 mV rms.
The detector alone loads each tank node with 25-27 fF at 2.44 GHz, equal on tp and tn (schematic; cin_tp_ff, cin_tn_ff
in bench detect, 68-73 fF, add the sampler's input in track). L=0.2u: transit ~35 ps against the 410 ps period.
Separate instances: each half draws its own mismatch.} 650 -845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MF3 L=0.2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 lab=vref}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -600 0 0 {name=MF4 L=0.2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 470 -570 0 1 {name=l15 lab=vref}
C {devices/lab_pin.sym} 470 -600 0 1 {name=l16 lab=vss}
T {MF3/MF4: as MF1/MF2 -- the replica, same current density: vref = quiet s. Gates on vcm, the tank's DC level, not on
VDD: the tank sits below VDD by the coil's drop (a few mV at tt, up to ~20 mV at ss_hot), which with the gates at VDD
would have added to the trip level (trip_in_mv) one for one; trip_dcm30_mv (tank 30 mV below VDD) is trip_mv within 0.5 mV.} 650 -610 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R1 W=2.85 L=2.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l17 lab=s}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l18 lab=vpk}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l19 lab=vss}
T {R1: high-po 2.85u x 2.85u, ~470 ohm (tt; 390-540 over the corners) -- 10 uA through it puts vpk 4.1-5.4 mV below s
(dv0_mv). With the comparator's 1.3-3.4 mV the chain trips at 36-45 mV a node over the four corners (trip_mv; bench
detect, schematic): the detector's rise at 40 mV is only ~7 mV, so the whole trip level is ~6-7.5 mV (trip_in_mv).
An I x R shift has no Vt in it and holds at ss_cold, where the comparator's trip is smallest. Wide, so the contact
heads (~115 ohm) stay a small part of it. The first cut's 0.35u x 2u (~3 kohm, ~30 mV) tripped at ~100 mV.} 650 -425 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l20 lab=vpk}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l21 lab=vss}
T {C1: 7u x 7u MIM, ~0.1 pF, on vpk beside C2 -- vpk then carries the same capacitance as vref (C1 + C2 against C3 + C4)
at the strobe's kick. On s behind R1 it left vpk ~0.1 pF short at the kick, which gave the comparator 0.7-3.3 mV of
extra trip over the corners (as much as the 1.3-3.4 mV it now has in all). s keeps the followers' sources and its
wiring; R1 into C1 + C2 (~0.25 ns) smooths the followers' ripple at 4.9 GHz.} 650 -215 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l24 lab=vpk}
C {devices/lab_pin.sym} 300 30 0 0 {name=l25 lab=vss}
T {C2: 14u x 14u MIM, ~0.4 pF -- with C1 and the comparator's gates ~0.55 pF: the sink discharges at ~18 mV/ns,
so s follows the ramp (lag ~2 mV at the strobe, estimate); holds vpk against the comparator's kickback.} 650 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 300 230 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 170 0 0 {name=l28 lab=vref}
C {devices/lab_pin.sym} 450 230 0 0 {name=l29 lab=vss}
T {C3/C4: as C1 + C2 -- vref carries the same capacitance as vpk, so the strobe's kick is common mode.} 650 190 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MB L=2 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l34 lab=ib}
C {devices/lab_pin.sym} 280 600 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} 320 630 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l37 lab=vss}
T {MB: W=4u L=2u nf=4 -- diode of the 20 uA from wurx_bias, 5 uA a finger (Vov ~0.25 V). L=2u keeps the mirror
ratio at every corner: the sink current sets R1's drop.} 650 585 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MS1 L=2 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l38 lab=vpk}
C {devices/lab_pin.sym} 280 800 0 0 {name=l39 lab=ib}
C {devices/lab_pin.sym} 320 830 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=MS2 L=2 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 1 {name=l42 lab=vref}
C {devices/lab_pin.sym} 430 800 0 0 {name=l43 lab=ib}
C {devices/lab_pin.sym} 470 830 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 470 800 0 1 {name=l45 lab=vss}
T {MS1/MS2: W=2u L=2u nf=2 -- 10 uA sinks (2 fingers of MB's unit): ~18 mV/ns on ~0.55 pF tracks an envelope
growing 1 V/us with ~2 mV of lag (estimate). Separate instances: each draws its own mismatch.} 650 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MR L=2 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l46 lab=rs}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l47 lab=ib}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1000 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 970 0 1 {name=l50 lab=s}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l51 lab=rsti}
C {devices/lab_pin.sym} 470 1030 0 1 {name=l52 lab=rs}
C {devices/lab_pin.sym} 470 1000 0 1 {name=l53 lab=vss}
T {MR: W=8u L=2u nf=8 -- 40 uA reset sink, on only in slot 0 (8 uA mean); clears s at ~80 mV/ns.
MSW: W=1u L=0.15u -- the reset switch, ~2 kohm on; off, its leakage is far below the 10 uA sink.} 650 985 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l54 lab=vref}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l57 lab=vss}
T {MSD: as MSW, always off -- the replica's copy of MSW's junction and leakage.} 650 1190 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l58 lab=rstb}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l59 lab=pk_rst}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1400 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1430 0 1 {name=l62 lab=rsti}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l63 lab=rstb}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l65 lab=vdd}
T {MI1N/MI1P, MI2N/MI2P: W=0.5u/1u L=0.15u -- the cell's own input inverter (one gate load on pk_rst) and
its re-inverter, which drives MSW's gate (~2 fF).} 650 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1550 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l66 lab=rstb}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l67 lab=pk_rst}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1550 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1520 0 1 {name=l70 lab=rsti}
C {devices/lab_pin.sym} 430 1550 0 0 {name=l71 lab=rstb}
C {devices/lab_pin.sym} 470 1580 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 470 1550 0 1 {name=l73 lab=vss}
T {Operating point, quiet (bench detect's circuit, schematic; tt 1.8 V 27 C / ss_cold 1.62 V -40 C):
s ~1.04 / 0.81 V, vref = s within 1 mV, vpk 4.7 / 5.1 mV below; vcm = the tank's DC level; ib ~0.86 / 0.90 V.
MF1-MF4 5 uA each, MS1/MS2 10 uA, MB 20 uA; MR 40 uA in slot 0 only; no DC in RCA/RCB.
Supply: 40 uA quiet with ib, 48-58 uA mean over a bit (i_ua).} -200 -640 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1750 0 0 {name=RCA W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1720 0 0 {name=l74 lab=tp}
C {devices/lab_pin.sym} 300 1780 0 0 {name=l75 lab=vcm}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 450 1750 0 0 {name=RCB W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 1720 0 0 {name=l77 lab=tn}
C {devices/lab_pin.sym} 450 1780 0 0 {name=l78 lab=vcm}
C {devices/lab_pin.sym} 430 1750 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1750 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1720 0 0 {name=l80 lab=vcm}
C {devices/lab_pin.sym} 600 1780 0 0 {name=l81 lab=vdd}
T {RCA/RCB: xhigh-po 0.35u x 40u, ~295 kohm (250-340 over the corners) -- tp and tn to vcm, the replica's gates. The
RF is antiphase and cancels at vcm, which is an AC ground for it: each tank node sees ~1/R, 2.9-4.0 uS. With the
followers the detector's loss is 3.4 uS (ss) to 4.5 uS (ff_cold) a node at 2.44 GHz (gin_tp_us, gin_tn_us; bench
detect, schematic), under 10 uS. No DC flows: tp and tn sit at one DC level. Separate instances.
C8: 10u x 10u MIM, ~0.2 pF, vcm to vdd -- with RCA || RCB (~150 kohm) tau ~35 ns: the tank's second harmonic, a
common mode, is ~1000x down at vcm, and the fundamental left by the resistors' mismatch ~500x; the coil's drop,
which moves with the tail current over a bit, is followed within ~0.1 us. To vdd, so vcm steps with the supply as
the coil-fed tank nodes do. kT/C on vcm ~0.13 mV rms.} 650 1735 0 0 0.16 0.16 {}
C {devices/code_shown.sym} -200 1900 0 0 {name=NODESET only_toplevel=false value=".nodeset v(vcm)=1.8"}
T {NODESET: a starting guess for the operating point only. The kit's poly resistors are written with a voltage coefficient
that grows with |v|, so their current levels off at large voltage; at some mismatch draws Newton's method then settles
vcm at about -7e14 V, a false root (park bench, tt sample 3 and ss_hot sample 1). The guess puts it near VDD, where the
true root is; it does not move the circuit.} -200 1980 0 0 0.16 0.16 {}
