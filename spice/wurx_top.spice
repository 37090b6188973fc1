* wurx_top: the whole receiver, RF pin to comparator output.
* rfin is the receiver's RF pin on the board side; the gate coil Lg is off-chip (Q 30) between it and
* the pad, and the degeneration coil Ls (Q 10) is on-chip. The tank coils (2.0 nH, Q qt = 10) run from
* vdd to each tank node (qt: a crossing run's lower coil Q). The comparator judges the peak detector (cal low: the bits) or its own
* track-and-hold on the tank nodes (cal high: the threshold search), which stays on the tank in
* both modes. Logic lines enter each block's own input inverters; in benches they come from the
* co-simulated controller through bridges with 200 ps edges.
.subckt wurx_top rfin code5 code4 code3 code2 code1 code0 rh4 rh3 rh2 rh1 rh0 ftune7 ftune6 ftune5
+ ftune4 ftune3 ftune2 ftune1 ftune0 q_off ramp_en kick pk_rst cmp_clk cal ph1 ph0 trim4 trim3 trim2
+ trim1 trim0 cmp iref vdd vss lg=9n ls=2.5n qt=10
xlg  rfin pad wurx_coil L={lg} Q=30
xlna pad ls tp tn ib_lna vdd vss wurx_lna
xls  ls vss wurx_coil L={ls} Q=10
xlt1 vdd tp wurx_coil L=2n Q={qt}
xlt2 vdd tn wurx_coil L=2n Q={qt}
xcore tp tn code5 code4 code3 code2 code1 code0 rh4 rh3 rh2 rh1 rh0 ftune7 ftune6 ftune5 ftune4
+ ftune3 ftune2 ftune1 ftune0 q_off ramp_en kick pk_rst vpk vref ib_dac ib_pk vdd vss wurx_core
xcmp vpk vref cmp_clk cmp tp tn cal ph1 ph0 trim4 trim3 trim2 trim1 trim0 vdd vss wurx_comp
xbias iref ib_lna ib_dac ib_pk vdd vss wurx_bias
* Wire loads, est., of the runs outside the drawn core (the core's own wiring is in its extraction):
* tp and tn from the core's edge to the coils, the LNA's drains and the sampler; vpk and vref to the
* comparator.
cwtp tp vss 15f
cwtn tn vss 15f
cwpk vpk vss 20f
cwrf vref vss 20f
.ends wurx_top
