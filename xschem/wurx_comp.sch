v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_comp -- NMOS-input StrongARM latch with a NOR SR latch; out holds between strobes.
clk enters through MC1 (clkb) and is re-inverted by MC2 (clki): clki high opens the tail MT; clki low precharges
xa, ya, p, q to VDD (MR1-MR4). The input that is higher draws more current: its side falls first.
inp winning pulls xa low, and its inverter MIY drives y high: the latch's set. ya low (inn wins) drives x: reset.
M2 (inn) is 1.075x wider than M1 (inp): with inp = inn, inn wins and out reads 0. out reads 1 when inp - inn
exceeds the built-in trip: 11.5 mV at tt, 8.4 at ss_hot, 5.8 at ss_cold, 14.6 at ff_cold; it grows with the pair's
overdrive (trip_in_mv + dv0_mv, bench detect, schematic). wurx_pkdet adds the rest of the chain's trip level as a
current times a resistance. Decision 0.3-0.9 ns after the strobe (decide_ns). No static current.} -200 -1100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -820 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -800 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -780 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -200 -760 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 -740 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -720 0 0 {name=p6 lab=vss}
T {Operating point (schematic, bench detect's circuit): inputs ~1.06 V (tt) to 0.78 V (ss_cold), so M1/M2
see Vgs 0.78-1.25 V over the corners; idle: xa = ya = p = q = VDD, MT off.
No static current. arm ~VDD once strobed; at power-up at most mid-supply (armb high, ql held at 0).} -200 -660 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 -800 0 0 {name=MC2P L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -770 0 1 {name=l5 lab=clki}
C {devices/lab_pin.sym} 430 -800 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 470 -830 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 470 -800 0 1 {name=l8 lab=vdd}
T {MC1N/MC1P: W=1u/2u L=0.15u -- the cell's own clock inverter (one gate load on clk); clkb also drives MAC.
MC2N/MC2P: W=2u/4u L=0.15u -- re-inverts to clki for MT and MR1-MR4 (~15 fF), edges ~0.1 ns.} 950 -815 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=MC1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -650 0 0 {name=MC2N L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -680 0 1 {name=l13 lab=clki}
C {devices/lab_pin.sym} 430 -650 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 470 -620 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 470 -650 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MT L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l17 lab=tl}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l18 lab=clki}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l20 lab=vss}
C {devices/capa.sym} 450 -400 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 450 -430 0 0 {name=l21 lab=tl}
C {devices/lab_pin.sym} 450 -370 0 0 {name=l22 lab=vss}
T {MT: W=4u L=0.15u nf=2 -- tail switch; tl falls to within ~0.1 V of vss in the decision.
C1: 2 fF -- wire load, est.: tl.} 950 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M1 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l23 lab=p}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l25 lab=tl}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=M2 L=0.5 W=8.6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l27 lab=q}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l29 lab=tl}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M1D L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l31 lab=tl}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l32 lab=inp}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l33 lab=tl}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l34 lab=vss}
T {M1: W=8u L=0.5u nf=2, M2: W=8.6u -- the input pair; width ratio 1.075 sets the built-in trip. nfet_01v8 matches far
better than the lvt PMOS (kit vth0 slope ~3.4 against ~14 mV um): area 4 and 4.3 um2 give sigma ~2.4 mV for the
pair (Avt 5 mV um: ~3.5 mV); six mismatch samples of bench detect at tt: 3.3 mV rms for the whole comparator.
L=0.5u keeps short-channel spread out of the ratio.
M1D: W=0.6u, gate on inp, drain and source on tl -- both inputs carry the same gate area, so the strobe's kick
on vpk and vref is common mode and stays out of the trip.} 950 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l35 lab=xa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l36 lab=ya}
C {devices/lab_pin.sym} 320 30 0 1 {name=l37 lab=p}
C {devices/lab_pin.sym} 320 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l39 lab=ya}
C {devices/lab_pin.sym} 430 0 0 0 {name=l40 lab=xa}
C {devices/lab_pin.sym} 470 30 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 470 0 0 1 {name=l42 lab=vss}
T {M3/M4 (nfet), M5/M6 (pfet): W=2u L=0.5u -- the cross-coupled latch; long, 1 um2 each, so their offset
referred to the input stays near 1 mV.} 950 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l43 lab=xa}
C {devices/lab_pin.sym} 280 200 0 0 {name=l44 lab=ya}
C {devices/lab_pin.sym} 320 170 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 230 0 1 {name=l47 lab=ya}
C {devices/lab_pin.sym} 430 200 0 0 {name=l48 lab=xa}
C {devices/lab_pin.sym} 470 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 470 200 0 1 {name=l50 lab=vdd}
C {devices/capa.sym} 600 200 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 600 170 0 0 {name=l51 lab=xa}
C {devices/lab_pin.sym} 600 230 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 750 200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 750 170 0 0 {name=l53 lab=ya}
C {devices/lab_pin.sym} 750 230 0 0 {name=l54 lab=vss}
T {C2/C3: 2 fF -- wire load, est.: xa and ya to their inverters.} 950 190 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l55 lab=xa}
C {devices/lab_pin.sym} 280 400 0 0 {name=l56 lab=clki}
C {devices/lab_pin.sym} 320 370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 320 400 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 430 0 1 {name=l59 lab=ya}
C {devices/lab_pin.sym} 430 400 0 0 {name=l60 lab=clki}
C {devices/lab_pin.sym} 470 370 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 470 400 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l63 lab=p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l64 lab=clki}
C {devices/lab_pin.sym} 620 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 430 0 1 {name=l67 lab=q}
C {devices/lab_pin.sym} 730 400 0 0 {name=l68 lab=clki}
C {devices/lab_pin.sym} 770 370 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 770 400 0 1 {name=l70 lab=vdd}
T {MR1-MR4: W=1u L=0.15u -- precharge xa, ya, p, q to VDD while clk is low: every strobe starts from one state.} 950 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MIYP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l71 lab=y}
C {devices/lab_pin.sym} 280 600 0 0 {name=l72 lab=xa}
C {devices/lab_pin.sym} 320 570 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=MIXP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 630 0 1 {name=l75 lab=x}
C {devices/lab_pin.sym} 430 600 0 0 {name=l76 lab=ya}
C {devices/lab_pin.sym} 470 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 470 600 0 1 {name=l78 lab=vdd}
T {MIYN/MIYP, MIXN/MIXP: W=0.5u/1u L=0.15u -- xa and ya inverted to y (set) and x (reset); the two alike, so
xa and ya carry equal loads.} 950 585 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MIYN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l79 lab=y}
C {devices/lab_pin.sym} 280 750 0 0 {name=l80 lab=xa}
C {devices/lab_pin.sym} 320 780 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 750 0 0 {name=MIXN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 720 0 1 {name=l83 lab=x}
C {devices/lab_pin.sym} 430 750 0 0 {name=l84 lab=ya}
C {devices/lab_pin.sym} 470 780 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 470 750 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l87 lab=a3}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l88 lab=x}
C {devices/lab_pin.sym} 320 970 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1000 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1030 0 1 {name=l91 lab=b3}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l92 lab=y}
C {devices/lab_pin.sym} 470 970 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 470 1000 0 1 {name=l94 lab=vdd}
T {MA1-MA4: NOR(x, qbl) -> ql; MB1-MB4: NOR(y, ql) -> qbl; W=0.5u (set and reset inputs) and 1u, L=0.15u.
Both sides alike: x and y carry equal loads, so the latch adds nothing to the trip (a load imbalance of
~1.5 um of gate once gave -8 mV).} 950 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l95 lab=ql}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l96 lab=qbl}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l97 lab=a3}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1200 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1230 0 1 {name=l99 lab=qbl}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l100 lab=ql}
C {devices/lab_pin.sym} 470 1170 0 1 {name=l101 lab=b3}
C {devices/lab_pin.sym} 470 1200 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MA1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l103 lab=ql}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l104 lab=x}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1400 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l107 lab=ql}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l108 lab=qbl}
C {devices/lab_pin.sym} 470 1430 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l111 lab=qbl}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l112 lab=y}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1400 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1370 0 1 {name=l115 lab=qbl}
C {devices/lab_pin.sym} 730 1400 0 0 {name=l116 lab=ql}
C {devices/lab_pin.sym} 770 1430 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 770 1400 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l119 lab=ql}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l120 lab=armb}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l122 lab=vss}
T {MPC: W=1u L=0.15u -- power-up clear: until the first strobe arms the latch it holds ql at 0, 5x stronger than
the series pull-up MA3-MA4. The latch then starts at ql=0, out=0 (out_start): one operating point, none
metastable. A size skew alone is not enough: it left the operating point metastable at ff_cold.} 950 1575 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1800 0 0 {name=MAC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l123 lab=arm}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l124 lab=clkb}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 1800 0 0 {name=MBL L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1770 0 1 {name=l127 lab=arm}
C {devices/lab_pin.sym} 430 1800 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 470 1830 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 470 1800 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l131 lab=arm}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l132 lab=vss}
T {MAC: hvt W=0.42u L=0.5u -- charges arm while clk is high (every strobe); hvt and long for the least leakage.
MBL: W=4u L=0.15u, off -- arm's only path to vss is leakage, MBL's above MAC's: arm is at most mid-supply at
the operating point, and a refreshed arm loses only tens of mV in 1 us (pA to nA on 20 fF). If strobes stop,
arm decays and out returns to 0, the quiet reading. C4: 3u x 3u MIM, ~20 fF, to vss: arm starts at 0 on the
supply ramp.} 950 1755 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2000 0 0 {name=MAP L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l133 lab=armb}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l134 lab=arm}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l136 lab=vdd}
T {MAN: W=0.42u L=1u, MAP: lvt W=2u L=0.35u -- arm's inverter, skewed to switch near 0.8 VDD: arm at or below
mid-supply reads 'not armed' and MPC clears the latch; a charged arm (~VDD) releases it.} 950 1985 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2150 0 0 {name=MAN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l137 lab=armb}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l138 lab=arm}
C {devices/lab_pin.sym} 320 2180 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l141 lab=out}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l142 lab=qbl}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l144 lab=vdd}
T {MO1/MO2: W=1u/2u L=0.15u -- output inverter (out = ql), drives the controller's input.} 950 2390 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2550 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l146 lab=qbl}
C {devices/lab_pin.sym} 320 2580 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l148 lab=vss}
