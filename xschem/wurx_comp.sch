v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_comp -- PMOS-input StrongARM latch with a NOR SR latch; out holds between strobes.
clk enters through MC1N/MC1P: clk high opens the tail MT; clk low resets x, y, p, q to vss (MR1-MR4).
PMOS inputs: the detector's outputs sit one follower Vgs below VDD, so the inputs see Vsg = that Vgs at every
supply and the lvt pair stays in moderate inversion (NMOS inputs would swing from weak to strong inversion).
The lower input carries more current and its side rises first. M1 (inp) is 1.25x wider than M2: with inp = inn,
x wins and out reads 0; out reads 1 when inp - inn exceeds the built-in trip: 8.4 mV at tt, 6.7 at ss_hot,
9.6 at ff_cold, ~0 at ss_cold, where the pair is in weak inversion (trip_in_mv + dv0_mv, bench detect, schematic).
wurx_pkdet adds the rest of the chain's trip level (I x R). Decision 0.8-2.5 ns after the strobe (decide_ns).
No static current.} -200 -1100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -820 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -800 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -780 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -200 -760 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 -740 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -720 0 0 {name=p6 lab=vss}
T {Operating point (schematic, bench detect's circuit): inputs ~1.06 V (tt) to 0.78 V (ss_cold),
so Vsg of M1/M2 ~0.75-0.84 V; idle t ~1.0 V (MT off), x = y = p = q = 0; no static current.
arm ~VDD once strobed; at power-up at most mid-supply (armb high, ql held at 0).} -200 -660 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 -800 0 0 {name=MT L=0.15 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -770 0 1 {name=l5 lab=t}
C {devices/lab_pin.sym} 430 -800 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 470 -830 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 470 -800 0 1 {name=l8 lab=vdd}
C {devices/capa.sym} 600 -800 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 600 -830 0 0 {name=l9 lab=t}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l10 lab=vss}
T {MC1N/MC1P: W=1u/2u L=0.15u -- the cell's own clock inverter; drives MT and MR1-MR4 (~15 fF) in ~0.1 ns.
MT: W=16u L=0.15u nf=8 -- tail switch; carries the pair's peak current with t within ~0.1 V of VDD.
C1: 2 fF -- wire load, est.: t.} 950 -825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=MC1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l11 lab=clkb}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M1 L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=p}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l16 lab=inp}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l17 lab=t}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -400 0 0 {name=M2 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l20 lab=inn}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l21 lab=t}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M2D L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 lab=t}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l24 lab=inn}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l25 lab=t}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l26 lab=vdd}
T {M1: lvt W=40u L=0.35u nf=8, M2: W=32u -- the input pair; width ratio 1.25 sets the built-in trip (above).
Areas 14 and 11.2 um2: sigma of the input offset 1.9 mV with Avt 5 mV um; the kit's lvt PMOS mismatch (vth0
slope ~14 mV um) gives ~5.6 mV, the largest term of the chain's offset. L=0.35u is the lvt minimum.
M2D: W=8u, gate on inn, drain and source on t -- both inputs carry the same gate area to t, so the strobe's
kick on vpk and vref is common mode and stays out of the trip.} 950 -445 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l28 lab=y}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l32 lab=x}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l34 lab=vdd}
T {M3/M4: W=4u L=0.5u, M5/M6: W=2u L=0.5u -- the cross-coupled latch; long and with 1-2 um2 each, so their
offset, referred to the input, stays near 1-2 mV (at L=0.15u they added ~5 mV).} 950 -215 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l36 lab=y}
C {devices/lab_pin.sym} 320 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l39 lab=y}
C {devices/lab_pin.sym} 430 0 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 470 30 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 470 0 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 600 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l43 lab=x}
C {devices/lab_pin.sym} 600 30 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 750 0 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load, est."}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 750 30 0 0 {name=l46 lab=vss}
T {C2/C3: 2 fF -- wire load, est.: x and y across to the SR latch.} 950 -10 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 280 200 0 0 {name=l48 lab=clkb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 170 0 1 {name=l51 lab=y}
C {devices/lab_pin.sym} 430 200 0 0 {name=l52 lab=clkb}
C {devices/lab_pin.sym} 470 230 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 470 200 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l55 lab=p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l56 lab=clkb}
C {devices/lab_pin.sym} 620 230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 1 {name=l59 lab=q}
C {devices/lab_pin.sym} 730 200 0 0 {name=l60 lab=clkb}
C {devices/lab_pin.sym} 770 230 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 770 200 0 1 {name=l62 lab=vss}
T {MR1-MR4: W=0.5u L=0.15u -- reset x, y, p, q to vss while clk is low: every strobe starts from one state.} 950 190 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l63 lab=a3}
C {devices/lab_pin.sym} 280 400 0 0 {name=l64 lab=x}
C {devices/lab_pin.sym} 320 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 320 400 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 430 0 1 {name=l67 lab=b3}
C {devices/lab_pin.sym} 430 400 0 0 {name=l68 lab=y}
C {devices/lab_pin.sym} 470 370 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 470 400 0 1 {name=l70 lab=vdd}
T {MA1-MA4: NOR(x, qbl) -> ql; MB1-MB4: NOR(y, ql) -> qbl; W=0.5u (set and reset inputs) and 1u, L=0.15u.
Both sides alike: x and y carry equal loads, so the latch adds nothing to the trip (a load imbalance of
~1.5 um of gate once gave -8 mV).} 950 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l71 lab=ql}
C {devices/lab_pin.sym} 280 600 0 0 {name=l72 lab=qbl}
C {devices/lab_pin.sym} 320 570 0 1 {name=l73 lab=a3}
C {devices/lab_pin.sym} 320 600 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 630 0 1 {name=l75 lab=qbl}
C {devices/lab_pin.sym} 430 600 0 0 {name=l76 lab=ql}
C {devices/lab_pin.sym} 470 570 0 1 {name=l77 lab=b3}
C {devices/lab_pin.sym} 470 600 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MA1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l79 lab=ql}
C {devices/lab_pin.sym} 280 800 0 0 {name=l80 lab=x}
C {devices/lab_pin.sym} 320 830 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 1 {name=l83 lab=ql}
C {devices/lab_pin.sym} 430 800 0 0 {name=l84 lab=qbl}
C {devices/lab_pin.sym} 470 830 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 470 800 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l87 lab=qbl}
C {devices/lab_pin.sym} 580 800 0 0 {name=l88 lab=y}
C {devices/lab_pin.sym} 620 830 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 770 0 1 {name=l91 lab=qbl}
C {devices/lab_pin.sym} 730 800 0 0 {name=l92 lab=ql}
C {devices/lab_pin.sym} 770 830 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 770 800 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l95 lab=ql}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l96 lab=armb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l98 lab=vss}
T {MPC: W=1u L=0.15u -- power-up clear: until the first strobe arms the latch it holds ql at 0, 5x stronger than
the series pull-up MA3-MA4. The latch then starts at ql=0, out=0 (out_start): one operating point, none
metastable. A size skew alone is not enough: it left the operating point metastable at ff_cold.} 950 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1200 0 0 {name=MAC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l99 lab=arm}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l100 lab=clkb}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 1200 0 0 {name=MBL L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1170 0 1 {name=l103 lab=arm}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 470 1230 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 470 1200 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l107 lab=arm}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l108 lab=vss}
T {MAC: hvt W=0.42u L=0.5u -- charges arm while clk is high (every strobe); hvt and long for the least leakage.
MBL: W=4u L=0.15u, off -- arm's only path to vss is leakage, MBL's above MAC's: arm is at most mid-supply at
the operating point, and a refreshed arm loses only tens of mV in 1 us (pA to nA on 20 fF). If strobes stop,
arm decays and out returns to 0, the quiet reading. C4: 3u x 3u MIM, ~20 fF, to vss: arm starts at 0 on the
supply ramp.} 950 1155 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=MAP L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l109 lab=armb}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l110 lab=arm}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l112 lab=vdd}
T {MAN: W=0.42u L=1u, MAP: lvt W=2u L=0.35u -- arm's inverter, skewed to switch near 0.8 VDD: arm at or below
mid-supply reads 'not armed' and MPC clears the latch; a charged arm (~VDD) releases it.} 950 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1550 0 0 {name=MAN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l113 lab=armb}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l114 lab=arm}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l117 lab=out}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l118 lab=qbl}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l120 lab=vdd}
T {MO1/MO2: W=1u/2u L=0.15u -- output inverter (out = ql), drives the controller's input.} 950 1790 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1950 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1920 0 1 {name=l121 lab=out}
C {devices/lab_pin.sym} 280 1950 0 0 {name=l122 lab=qbl}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l124 lab=vss}
