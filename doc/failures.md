# Design failures

What failed on the way, its cause and its fix, block by block. Figures are from the schematic and
name the bench that showed them.

## Tank, pair and coil model

- **The coils had no loss.** Failed: the tank bench read a per-node conductance of 0.7 uS with the
  pair off, where a Q of 10 gives ~3 mS. Cause: wurx_coil gave the metal-5 resistor its width and
  length in metres, but the kit sets `.option scale=1e-6`, so the resistor came out near zero and
  negative. Fix: sizes in um; the tank bench then read 3.04 mS at tt.
- **The first pair made the DAC's LSB too coarse.** Failed: with M1/M2 at W=40u the tank bench put
  the critical tail at 0.38 mA at tt, with 215 uS of G_net a code. Cause: at that current the pair
  runs at gm/Id ~16, and the LSB in G scales as G_tank x 32 uA / I_crit. Fix: W=20u (critical
  0.46 mA at tt, 1.09 mA at ss_hot, 0.15 mA at ff_cold; 69 to 280 uS a code). W=16u was tried
  too: gm flattened at ss_hot and left 32 uS a code, below the 40 uS that review R7 asks.

## Quench DAC

- **The unit current read 35.5 uA, not 32.** Failed: qdac bench, code 1 at tt. Cause: the sinks sit
  at the tail's ~0.9 V while their diode MB0 sits at 0.62 V; channel-length modulation at L=1u adds
  11%. Fix: MB0 widened from 5u to 5.5u.

### The ramp (5 bits of rh; qdac and tank benches, design runs at the four corners)

- **A ramp fixed in current could not give both span and step.** Failed: for 5 Np at rh = 31 with
  the park one LSB below the threshold, ss_hot needed at least 235 uA at the strobe; for steps of at
  most 1.2 Np, ff_cold allowed at most 160 uA. Cause: one LSB of G_net runs from 50 uS (ss_hot) to
  268 uS (ff_cold) for the same 32 uA (tank bench, at the receiver's critical currents). Fix: the
  ramp copies the parked code's binary sinks, so it scales with the tail current.
- **The ramp followed the units' threshold.** Failed: driving the units straight from the ramp
  voltage spread the strobe current from 0.42x to 1.56x of the code current over corners, and
  ff_cold's step reached 2.05 Np. Fix: a current-defined limiter on each unit.
- **A limiter under the unit made the ramp linear.** Cause: its source degeneration gave a nearly
  linear ramp in time and a weak ratio of step to span. Fix: the limiter above the unit.
- **A start kick on the tail.** Failed: a series enable between the generator sum and the PMOS diode
  shared charge when ramp_en rose: 70 to 180 uA spikes on the tail for about 20 ns. Fix: the units
  are steered to vdd when off, with a keep-alive in the diode that is cancelled at MG.
- **A tail pedestal between bits.** Failed: holding MG's gate at a replica rest level left 5 uA
  (about 0.1 LSB) at ss_hot. Cause: PMOS mirror Vds mismatch and DIBL. Fix: MG's gate is grounded
  while ramp_en is low; the cost is a late, small first step at the slow corners.
- **The limiters disturbed the code current.** Failed: with their gates on ib, the ramp coupled
  0.4 mV into ib and the code current dipped about 5 uA during the ramp (ss_hot). Fix: the limiters
  have their own bias line.
- **The PMOS diode ate headroom.** Failed: a standard PMOS at about 100 uA needed 1.3 V, leaving the
  generator sum at 0.40 V with the units near triode. Fix: an lvt PMOS and a generator current of
  50 uA or less.

## Park bench

- **The bracketing loop lost its state.** Failed: ngspice printed "no such variable" for the loop
  counters after the first code. Cause: `reset` (needed after `alterparam`) clears every vector,
  the const plot's too. Fix: loop state in shell variables (`set`).
- **One sample took 9 minutes.** Cause: `tran 5p 1.5u` also caps ngspice's step at 5 ps. Fix:
  `tran 20p 1.5u` (20 points a cycle): 2.5 minutes a sample with both transients.
- **The threshold disagreed with the transient by one code.** Failed: park at ss_hot, sample 2: the
  AC put the park's G at +0.85 uS, yet its envelope grew by 1.21 in 1 us. Cause: G was read at the
  grid point of the |Z| peak, and near resonance Re(Y) moves by ~4 uS a MHz (the coils' series loss
  and the pair's phase); at the true resonance (susceptance zero) G was -0.95 uS, which the
  transient's growth matches. Fix: G is read where the susceptance crosses zero, interpolated.
  The code still grows: it is the gap of review R7 and case 3 of the second review (see
  doc/design_review.rst), since the 8 us retest only steps down below -2 uS.

## Wake bench

- **The co-simulated controller stopped after an AC run.** Failed: with `op` or `ac` run before the
  transient in the same ngspice start (with or without `reset`), the controller never left reset.
  Cause: d_cosim's Icarus process does not restart. Fix: the resonance and .noise runs are
  separate ngspice starts, and the transient deck runs alone.
- **"Timestep too small" at 100 ns.** Cause: a trrandom sample edge landed on the clock's edge.
  Fix: the noise samples start 37 ps off the clock grid.
- **The tone would have missed the transient's tank.** Failed: the transient's tank rang at
  2.4266 GHz against 2.4425 GHz from AC (tt). Cause: the trapezoidal rule at a 20 ps step (20
  points a cycle) puts an LC resonance ~0.7% low, more than the parked tank's few-MHz bandwidth.
  Fix: a short static transient with the same step limit measures the ringing, and the tone goes
  there; the bench prints both.
- **trrandom at 40 ps cost 2.8 times the time points.** Cause: ngspice breaks its step at every
  sample. Fix: 200 ps samples, sized with the sample-and-hold's sinc at f0.

## LNA (wurx_lna, s11 bench)

Figures are from the schematic: the s11 bench (benches/s11.sp) and sweeps of the same circuit with
one value changed, at the corner named.

### A small input device could not be matched through the pad's capacitance
- Failed: the first cut (M1 W=48, 0.64 um fingers, 1.5 mA; pad capacitance 150 fF) left 3 to 15 ohm
  of real part at rfin for Ls from 0.5 to 7 nH at tt; no series Lg (8 to 16 nH) brought the worst
  in-band S11 below -7.9 dB, at tt alone.
- Cause: rfin carries about 0.25 pF (pad estimate, ESD diodes, wiring) in shunt ahead of the gate
  branch, whose own capacitance was ~80 fF. A shunt capacitance Cp ahead of a capacitive branch Cb
  divides the branch's real part by about (1 + Cp/Cb)^2, and sky130's nfet puts ~40% of its gate
  capacitance in Cgd, which shunts the gate the same way. More Ls does not help: the real part
  levelled off at 15 ohm from 5 to 7 nH.
- Fix: M1 widened to W=222 (74 fingers of 3 um, Cgg 0.15 pF), comparable to the shunt; the match
  now meets 25 to 31 ohm at rfin. S11 <= -8 dB needs only 22 to 116 ohm, so Lg = 9 nH with
  Ls = 2.5 nH gives -11.1 to -13.2 dB over the four corners.

### Gm_eff is below the planned 0.04 S
- Failed: Gm_eff (Norton current into the tank per volt of source EMF, 2.44 GHz) is 23 mS at tt,
  19 mS at ss_hot, 28 mS at ff_cold, against ~40 mS in the plan.
- Cause: the input Q is ~1.6, set by ~0.4 pF of total input capacitance (pad, ESD, DC-block plate,
  device); the plan's figure (review R8) counted no pad capacitance and a 50 ohm real part at the
  gate. Pushing Q up needs less capacitance at rfin, which the pad and ESD fix.
- Fix: none in the cell. The receiver's gain budget and the model must take the measured figure
  (s11 bench, gm_eff_ms, per corner). Less Ls trades S11 margin for gain: in the sizing sweep
  2 nH gave about 10% more Gm_eff and about 1 dB less worst-corner S11 margin.

### The cascode at M1's width loaded the tank
- Failed: with M2 as wide as M1 (W=210, L=0.15), out put 115 fF on tp; the tank's capacitors were
  sized for ~60 fF from the LNA.
- Cause: the cascode's drain junction and overlap scale with its width.
- Fix: M2 at about half of M1's width (W=105 nf=35): out is 62 fF with its wire load.

### The cascode at L=0.15 let the tank back into the input
- Failed: at tt, as the tank's tail current rose toward the pair's threshold, S11 went from -11.6 dB
  (0.40 mA) to -10.2 dB (0.46 mA), and to -3.6 dB at 0.50 mA; the tank-to-RF-pin transfer was
  -49 dB and out loaded tp with 0.20 mS.
- Cause: M2's output conductance at L=0.15 carries the tank voltage to M1's drain, and M1's large
  Cgd carries it on to the gate. A parked tank has almost no net loss, so its voltage is large.
- Fix: M2 (and its twin M5) at L=0.3: -62 dB tank to RF pin, 0.05 mS on tp, S11 -12.7 dB at a
  0.46 mA tail. It costs 7% of Gm_eff.

### The bias current fell when the cascode got longer
- Failed: with M2 at L=0.3, the LNA drew 1.42 mA at tt instead of 1.5 mA.
- Cause: M1's drain fell from 0.90 V to 0.82 V; at L=0.15 that drain-induced barrier lowering had
  been adding ~7% to the 70:1 finger ratio.
- Fix: 74 fingers in M1: 1.49 mA at tt (1.31 mA at ss_cold, 1.64 mA at ff_cold).

### Pad capacitance: extraction of the kit's pad cell was not usable
- Failed: magic's capacitance extraction of the flattened sky130_ef_io__analog_noesd_pad gave
  several pF on P_CORE, which a 75 x 200 um cell cannot hold (a 10 x 10 um met3 test box extracted
  as expected, 2.9 fF).
- Cause: not found.
- Fix: a hand estimate from the pad cell's geometry and magic's sky130A coefficients, 130 fF,
  drawn as a labelled capacitor. The s11 row holds for 65 to 160 fF at every corner; at 200 fF
  it fails at three of the four, so an extracted pad must be checked against that range.

## Controller (wurx_ctrl, ctrl_tb)

Each entry: what failed, its cause, its fix. Runs are tests/ctrl/run_ctrl_tb.sh (RTL in Icarus 13).

- **ctrl_tb crashed vvp at its first case (segmentation fault, no output).** Cause: Icarus 13 fails on
  a `realtime` declared inside a `for` loop of an automatic function (trip_at). Fix: the variable is
  declared at the top of the function.
- **ctrl_tb's list comparisons printed "function argument type=8" and crashed.** Cause: Icarus 13
  takes no queue as a function argument. Fix: queues are compared as their printed lists (macro
  CTRL_TB_LIST).
- **A case was reported failing for a bit strobe of the case before it.** Cause: the pending check
  "strobe 100 ns before the next bit edge" survived the reset that starts the next case, and was
  judged against a bit edge of the new case. Fix: the check is cleared at each reset. Found by
  running the bench against copies of the controller with deliberate faults.
- **Listed limitation of the bench, not fixed: qclk sampled on CLK5's rising edge passes the
  exactly aligned case.** Cause: with both clocks rising at the same instant, Icarus orders the
  two events in the design's favour; hardware would not. The 1 ns lagging case (t17_lag) and the
  sweep cases with a lagging qclk fail on that fault, so it is caught.
- **Listed limitation of the bench: the reset value of the qclk sample flops is not observed.**
  Cause: calibration spends at least 30 CLK5 cycles before the first use of qclk, so both reset
  values give the same outputs. No fix needed; they reset high so that only a real rising edge
  of qclk counts as a new high.

- **The ramp-height search kept a noisy coarse height on one bit.** Failed: with one bit per coarse
  height and 3 at the last two, a coarse height tripping 30% of quiet bits was kept in 32 of 40
  seeds; the exact mean '0' error at the kept rh reached 3.2e-2. Cause: when both fine heights trip,
  the kept height is the coarse one, judged on a single bit. Fix: 2 more bits at a coarse height
  that ends the search; if it trips, rh goes three steps under it (two steps under still gave
  3.1e-3). Worst exact mean now 8.4e-4; worst calibration 146 cycles.
- **The noisy sets disagreed with their own statistics.** Failed: the noisy height was kept 3/40 and
  21/40 times, against 34% expected. Cause: `$random`'s first draws from neighbouring seeds are
  alike. Fix: xorshift32 from a hashed seed; 400 seeds then gave 137/400.
- **A correct controller failed a per-seed check.** Cause: the height just above the noisy one (90%
  trip) passes 3 bits about one time in 1000, a real outcome. Fix: the check is the exact mean over
  the search's outcomes; per-seed counts are printed, not judged.
- **The bench hung on broken controllers.** Cause: it waited on `@(posedge ramp_en)` and
  `@(posedge kick)`. Fix: bounded waits that fail.
- **Icarus 13 compile errors.** "Data types bool and string of ternary do not match": if/else
  instead. "Unable to bind ... declaration after use": the variable declared before its `always`.

## Detector chain (wurx_pkdet, wurx_comp, detect bench)

Each note: what failed, its cause, its fix. Figures are from the schematics, in design runs of the
detector chain (the circuit of benches/detect.sp) unless a note says otherwise.

### A PMOS StrongARM on pfet_01v8 never resolved
- Failed: with pfet_01v8 input devices the internal nodes rose by only ~15 mV during a 10 ns strobe.
- Cause: the inputs sit one follower Vgs (0.72-0.80 V) below VDD. The kit's pfet_01v8 has |Vt| near 1 V,
  so the pair was deep in subthreshold.
- Fix, first: an lvt PMOS pair (pfet_01v8_lvt, L >= 0.35 um), whose Vsg equals the follower's Vgs at every
  supply. It was later replaced by an NMOS pair (see the mismatch note). The NMOS pair's overdrive ranges from
  ~0.2 V (ss_cold) to ~0.8 V (ff_cold). That mattered only while the width ratio carried the whole trip level.

### The width-ratio trip alone could not hold the trip amplitude across corners
- Failed: the comparator's trip from a 1.5x input width ratio was 20 mV at tt and ff_cold but 5 mV at
  ss_cold. Estimated from the detector's transfer at each corner, the chain's trip amplitude would then
  span about 70 to 120 mV, against 80-130 mV.
- Cause: a width ratio gives an offset of (Id/gm) ln(W1/W2). At ss_cold the lvt pair is in weak inversion
  and Id/gm is small and cold (n Ut ~ 28 mV).
- Fix: most of the trip level moved into wurx_pkdet as a current times a resistance. The 10 uA sink runs
  through R1 (high-po, ~3 kohm), so vpk sits 26-33 mV below s with no Vt in it. The comparator keeps a small
  width ratio, 6-15 mV. Result: trip_mv 97.8 (ss_cold) to 118.9 (ss_hot).

### Kickback ate the built-in trip
- Failed: on the lvt PMOS pair, a 1.25x ratio (5 um against 4 um) gave a comparator trip of only 0-8 mV in the
  chain. Unequal capacitance made it worse: vpk had 0.1 pF for a fast kick against vref's 0.5 pF.
- Cause: the wider M1 couples more of the tail's swing into vpk at the strobe. R1 hid C1 from that fast kick.
- Fix: a dummy gate on the narrower input's side: the width difference, with drain and source on the tail node
  (now M1D on inp). Both inputs carry equal gate area to the tail. The hold capacitance was also split so that
  vpk and vref each see ~0.5 pF (C2 at vpk, C1 at s). With this fix and the next, the comparator's trip follows
  the width ratio and is ~0 at equal widths.

### An SR latch with unequal input loads added -8 mV
- Failed: with equal input widths the comparator would read 1 at inp - inn = -8 mV (extrapolated from width
  ratios 17/16 and 20/16: -5.3 and +3.7 mV).
- Cause: the first NOR latch was skewed for its power-up state, and it loaded y with ~1.5 um more gate than x.
- Fix: the set and reset sides are alike. The power-up state comes from MPC (next note), not from a skew on x/y.

### The SR latch's operating point was metastable at ff_cold
- Failed: the operating point left ql at 0.94 V and out at 1.95 V (ff_cold, no strobe yet). With the first
  skew, ss_cold and ff_cold started at out = 1. A 10:1 skew of the pull-ups did not cure it: ngspice's Newton
  start lands on any of the three solutions.
- Cause: a static latch with idle inputs has two stable operating points and a metastable one, and no sizing
  removes them.
- Fix: a power-up clear released by the first strobe. The dynamic node arm has C4 to vss and is charged by
  MAC whenever clk is high. Until then a skewed inverter reads it as low, and MPC holds ql at 0. Result:
  out_start = 0 at every corner.
- Also tried: keeping the decision on a bare capacitor with no keeper. Leakage through the off pull-up
  pulled a held 0 up to 0.93 V in 1 us at ff, 85 C.

### Tracking against a peak hold: the 800 ns droop target is not met
- Failed: droop_mv is 100-118 mV, the whole signal: vpk returns to its quiet level within tens of ns after
  the tank stops.
- Cause: a deliberate choice. A follower detector lags a growing envelope by n Ut ln(1 + C r / I_sink). The
  ramp grows ~1 V/us at the strobe. A sink small enough to hold a peak for 800 ns (I/C <= ~12 mV/us) would lag
  by ~4 n Ut, ~150 mV: larger than the signal. The trip would then depend on the envelope's growth rate.
- Fix: an envelope follower, as in Hou, "Super-regenerative Receiver for UWB-FM", 5.3.4: I/C = 10 uA over
  ~0.55 pF, ~18 mV/ns, lag ~2 mV (estimate).
  No function needs a hold: the envelope only grows until the strobe, and the comparator's latch holds the
  decision. pk_rst (40 uA) clears vpk in ~2 ns (clear_ns).
- Also: with a 4 uA sink the lag at the strobe was ~6 mV at A = 100 mV. Hence 10 uA.

### Mismatch moved the trip from 62 to 127 mV
- Failed: in six mismatch samples at tt the first sizes tripped at 62 to 127 mV a node (trip_mv). The
  detector's offset (dv0_mv) spread by ~6 mV rms and the comparator's own trip by ~9 mV rms. The estimate
  with Avt 5 mV um had been ~3 mV for each.
- Cause: the kit's mismatch is larger than 5 mV um where these devices work. pfet_01v8_lvt has a vth0 slope of
  ~14 mV um, and in weak inversion nfet_01v8 adds a voff term to its vth0 term (~8 mV um together). The
  comparator's latch devices (L = 0.15 um, 0.15-0.3 um2) added ~5 mV.
- Fix: followers W=20u L=0.2u (4 um2, 25 fF a node). The lvt PMOS pair was replaced by an nfet_01v8 pair,
  8u/8.6u at L=0.5u (vth0 slope ~3.4 mV um). The latch devices are at L = 0.5 um. With most of the trip level
  in R1, the NMOS pair's overdrive spread no longer matters much: trip_mv is 97.8-118.9 over the corners. The
  same six samples at tt then tripped at 96.6, 105.5, 110.0, 116.9, 118.8 and 119.4 mV (nominal 109.6). Spread
  in rms: dv0_mv 3.4 mV, the comparator's own trip (trip_in_mv + dv0_mv) 3.3 mV, trip_mv 9 mV.
- Also tried: the lvt pair enlarged to 40u/32u. The six samples gave 63-116 mV; the low sample's comparator
  offset was ~-19 mV.

### The sampler input (sampler bench, design runs at the four corners)

- **out glitched to 1 on strobes that decided 0.** Cause: the sampler's inputs sit at VDD and its
  tail was wide (4 um, 2 fingers), so xas and yas both fell below the set/reset inverters'
  threshold before the latch regenerated; the SR latch saw set and reset together. Fix: tail
  W = 2 um, and the set/reset inverters skewed (nfet 1 um, pfet 0.5 um) to trip near 0.6 V.
- **The tap step came out at 36 to 40 ps instead of 51, and barely grew with capacitance.** Cause:
  nfet-only switches charged the tap capacitors to VDD - Vt only, so they loaded just the bottom of
  the falling edge. Fix: transmission gates and a 1.7 x 1.7 um unit: 54 ps at tt.
- **The track-and-hold loaded the tank with 304 uS a node.** Cause: (w C)^2 Ron with a 53 fF hold
  node; 28 fF of hold MIM had been added only to dilute the trim. Fix: hold MIM removed, switch 4 to
  10 um: 57 to 108 uS a node. Still open: a passive pfet track-and-hold reaches 10 uS only near
  15 fF with about 200 ohm, which brings kT/C noise and offset trouble. The threshold is bracketed
  with this load in place, and it stays on the tank in both modes.
- **The trim step came out too large twice** (2.89, then 3.18 mV of held difference against 2.33).
  Cause: the hold node is smaller than the sum of device capacitances (the comparator's gate carries
  little charge while precharged). Fix: the trim node's capacitance sized from the simulated step;
  the step now spreads +-1.6% over corners.
- **The offset is 12.4 mV rms of held difference (12 mismatch samples at tt), against 4 to 6 mV
  estimated from device areas.** With K = 5 the trim leaves +-25 mV of offset usable, so about one
  chip in twelve raises cal_err at its trim search. Cause not isolated (the latch, whose inputs at
  VDD see little gain from the pair, and the switches' charge are suspected). Open.
- **The tap delay spreads about 3x over corners** (31 degrees of RF phase at ff_cold to 81 at
  ss_cold). Cause: the taps are nfet discharges of MIM, whose current follows the process. With
  both polarities any spacing from 30 to 90 degrees keeps 8 strobes at or below 1.41 d, but the
  worst predicted trip is 1.71 d at ff_cold. Open: a kit poly resistor into MIM would spread less.
- **The bench misjudged decisions with 2 ns strobes.** Cause: at ss_hot the decision takes 2.6 ns
  from clk, so the precharge cut it short. Fix: 5 ns high, strobes 24 RF periods apart.

## Wake bench, continued

- **"Timestep too small" at 15.0002 us, twice.** Failed: the wake transient stopped at the same
  instant in two runs with different detector cells and noise sources. Cause: CLK5 and QCLK were two
  pulse sources with edges at the same instants; at 15 us their edge times, computed from different
  periods, differed in the last bits of a double, and ngspice could not step between them. Fix:
  QCLK rises 1 ps after CLK5, and reset is released between clock edges.

## Whole receiver

- **1011 read 0000 at tt and ff_cold (attempt 1 of 3 for rx_1011).** Failed: wake bench, -65 dBm:
  the controller parked at code 23 (tt) and 9 (ff_cold), where the admittance puts the threshold at
  17 and 6, and with ramp height 0 every bit read 0; at ss_cold it parked at 22 (threshold 17) and
  read 1011. Cause: a search trial calls a code oscillating only when the comparator trips within
  2 us, at ~100 mV of tank amplitude a node; just above the threshold the pair's limit cycle
  settles below that, so only codes several LSB up trip. At such a park the tank oscillates in
  every bit, its limit cycle stays under the trip, and a '1' cannot lift it over. The park bench
  applies the search rule to small-signal admittances and so does not see it. The limit cycle's
  peak a node, 3 us after a five-cycle seed, with the receiver held static at tt (rx_lib's static
  deck on the wake bench's tt netlist, run by hand, not in CI): 15, 44, 61, 74, 86, 96, 106 and 116 mV
  at codes 17 to 24, against the ~110 mV trip at tt; the controller's trial threshold was 24, its
  park 23. Fix: not yet made.
  The trip level has to come down toward the kick (a few mV) while staying clear of the detector's
  and comparator's offsets (second review C1), or the search has to judge growth below the trip.
- **The search on transistors, with the tank sampled (attempt 2 of 3 for rx_1011): the retest at
  the park tripped at ss_hot.** Failed: trial bench at ss_hot (schematic + RTL): loaded at
  P + 1 = 50 (G_net -9.6 uS a node) the retest tripped after 4 strobes, as it should, and stepped to
  P = 49 (+36.7 uS, 0.8 LSB below the threshold), whose retest tripped too; the whole search that
  followed kept 48 quiet. At tt the same trials behaved (18 trips, 17 quiet). Cause, suspected
  and not confirmed: the oscillation at P + 1 moves the DAC's bias line through the large sinks'
  gate capacitance, and one 200 ns quench cycle does not let it settle at ss_hot's 1.6 mA; the
  binary search meets the same sequence (a trip, then a lower code). Fix: not made; candidates are
  a bypass capacitor on the sinks' gate line and a longer quench between trials (2 cycles cost 7
  of the 4 spare cycles of the budget).
- **A code just past the admittance threshold decayed in the transient.** Failed: park bench,
  ss_hot sample 5: G_net -4.70 uS a node by AC, yet the envelope fell to 0.686 in 1 us. Cause: on
  every sample the transient grows as if G_net were 5 to 7 uS less negative than the AC admittance
  at the resonance says; it is not the time step (tt code 18: 2.725 at 37 ps, 2.82 at 20 ps, where
  -9.74 uS predicts 9.6). Fix: not made; the threshold should be bracketed where the transient
  agrees (a short growth transient at the two codes either side), or review R7's gap widened.
- **The receiver's benches became four times slower.** Failed: a trial run took 20 to 45 minutes
  and a wake run over 75 minutes at tt, where the plan counted about 4 and 35. Cause: the sampler
  (166 MOSFETs in wurx_comp, from 35) and the ramp (132 in wurx_qdac, from 70) took the receiver
  from ~130 to ~330 devices; device load is three quarters of each iteration (4.3 ms a time point,
  2.1 iterations a point, on one thread). The step limit went from 20 to 37 ps (40 ps landed 2500
  steps on a clock edge and stopped ngspice with a time step too small). Fix, partly: the trials in
  a bench of their own at the nominal draw; the rest is listed (ci_time).
- **1011 read 0000 at tt with the park where the admittance puts it (attempt 2 of 3 for
  rx_1011).** Failed: wake bench at tt: load 17, trim 15, retest quiet, ramp-height search kept
  rh = 27, then every bit of 1011 at -65 dBm read 0; power 3.91 mW. Cause: not analysed yet (the
  run ended as this cut was submitted). Fix: not made.
- **Why 1011 read 0000 at tt (the analysis of attempt 2).** Found with one-bit transients at the
  park (code 17, tt, the logic lines driven by bench sources as the controller drives them, the
  input noise of the wake bench; design runs, schematic): two faults.
  - The tone missed the tank. At reltol = 1e-4 the step control cut the 37 ps step to ~25 ps
    wherever the tank moved, and the trapezoidal rule's resonance moves with the step (2.5% low at
    37 ps, 1.1% at 25 ps): tens of MHz, against a parked tank's half-bandwidth of ~4 MHz. A '1' at
    -65 dBm settled to 7 mV instead of 24 mV; with the tone 6 MHz either side at reltol = 1e-3,
    25 and 15 mV. Fix: reltol at ngspice's default (1e-3), where the step stays at its 37 ps limit
    (56 000 points for 2 us, against 82 000), so the transient's resonance holds where the ring
    measures it; the runs also take about 30% less time.
  - The trip sat on the limit cycle. At the strobe the tank cannot exceed the pair's limit cycle at
    the ramp's top: 52, 66, 79, 92 and 103 mV a node at rh = 8, 12, 16, 20 and 24, where a quiet
    bit reached 4.5, 24, 73, 85 and 96 mV. Every height that lifts a '1' over the ~100 mV trip also
    lifts a '0' there, and the ramp-height search kept the height at which the limit cycle itself
    crossed the trip (rh = 27: '0' 104 mV, '1' 111 mV, both under the trip). Fix: the bit path's
    trip lowered to ~40 mV a node, inside the window the runs show ('0' 4.5 mV, '1' 52 mV at
    rh = 8), with the detector's replica on the tank's common mode so that the coil's drop does
    not move it.
- **A stale stored code fell back to the whole calibration at ss_hot.** Failed: wake bench at
  ss_hot (schematic + RTL, the bit path as before): loaded at P + 1 = 50 the retest tripped after
  5 strobes and stepped to P = 49, whose retest tripped after 11 strobes with the input noise on the
  RF pin; the load then fell back to the whole calibration (~150 cycles, past the run's end), whose
  trials kept 48 quiet. Cause: at ss_hot one LSB of G_net is only 46 uS, so the Q-enhanced noise at
  the park (0.8 LSB below the threshold, G = +37 uS) is several mV, comparable to d; and the load
  path allowed one step down only. Fix: the load path steps down up to three codes, retesting each,
  before it falls back (ctrl_tb: load_step_cycles 71; fallback bound 214 cycles).
- **The detector's hold capacitor behind R1 added 0.7 to 3.3 mV to the bit path's trip.** Failed:
  detect bench, design runs of the ~40 mV trip: with C1 on the hold node s, behind R1, vpk was
  ~0.1 pF short of vref at the strobe's kick, so the comparator saw an imbalance as large as its
  whole built-in trip at the new width ratio. Cause: unequal capacitance on the comparator's two
  inputs. Fix: C1 moved onto vpk; the leftover is 0.1 to 0.3 mV.
- **The detect bench's first runs were stopped by signoff's default 30-minute time-out.** Failed:
  detect bench at three corners on a loaded machine (about an hour a corner). Cause: the bench's
  15 transients at a 20 ps step. Fix: a configuration that runs detect gives it `minutes = 120`
  (it is a design aid; signoff/wurx.toml does not run it).
- **1011 read 1111 at ss_hot and ss_cold (attempt 3 of 3 for rx_1011).** Failed: run C1 (clean-clone
  CI, schematic + RTL): with the bit path at ~40 mV, tt and ff_cold read 1011; at ss_hot (held at
  48, rh 12) and ss_cold (17, rh 12) the '0' read 1. Cause: the wake bench's stand-in for the
  ramp-height search keeps the highest height whose one quiet bit read 0 and loads two codes less;
  at the ss corners a code of rh is ~0.25 Np of regeneration (ramp runs at ss_hot: 7.5, 18.9 and
  31 mV for a quiet bit at rh 8, 12 and 14), against ~0.4 at tt, so the back-off is ~0.5 Np where
  the controller's own search (several quiet bits at the last heights, one 1.2 Np step of back-off)
  is sized for 1.2 Np, and a '0' trips on the noise. At ss_hot the load also held one code lower
  than the ramp runs' code. Fix: not made in this cut; the stand-in's back-off should be set in
  regeneration (amplitude of the quiet bit at the strobe a factor ~3.3 under the trip), or the
  controller's own search run on the loaded code.
- **Six park samples stopped at the operating point (run C1).** Failed: park bench at tt samples 3
  and 5 and ss_hot samples 1, 2, 4 and 5: "singular matrix: check node xtop.xcore.xpk.vcm" in the
  AC start (ngspice recovered by gmin stepping; the bench stops on the warning), or the envelope
  transient stopped at t = 7 fs with a time step too small at the replica follower MF4. Cause: the
  detector's new common-mode node (two 295 kohm resistors from the tank nodes and a 0.2 pF MIM to
  VDD, feeding only gates). The operating point at tt sample 3 held vcm at -7.2e14 V: the kit writes
  its poly resistors with a voltage coefficient that grows with |v| (a body resistance times
  sqrt(1 + (k v)^2)), so at large voltage their current levels off and Newton's method has a false
  root; at some mismatch draws it lands there (ss_hot sample 1 logged an overflow in the body
  resistor's expression on the way). Fix: a `.nodeset v(vcm)=1.8` inside wurx_pkdet, a starting
  guess for the operating point only; tt sample 3 then settles vcm at 1.797 V. Park bench, design
  run of tt and ss_hot at six samples each: all twelve measured and met (decay worst 0.027 at tt
  sample 5, grow worst 13.5 at ss_hot sample 6, threshold codes 18-19 and 50-52).

## Core layout (layout/wurx_core.tcl, signoff/core.toml)

- **The sinks' implant ring overhung the cell's origin.** Failed: the ptap ring drawn 0.1 um from
  the ramp part's edge put the generated implant 0.025 um outside (0, 0). Fix: the ring 0.2 um in.
- **The poly resistors extracted as generic poly.** Failed: a GDS written after a DRC run in the
  drc(full) style had no RPM/URPM implants, so RCA, RCB and R1 extracted as res_generic_po. Cause:
  the GDS output style follows the last style set. Fix: `cif ostyle gdsii` before `gds write`,
  and the GDS written before any DRC.
- **MIM bottom plates too close.** Failed: the detector's hold MIMs 0.5 um apart broke Magic's
  capm.11 and the kit's capm.2b (1.2 um between plates); the pair's kick MIM 1.3 um from C1's plate
  broke capm.11 (1.34 um). Fix: plates 1.2 um apart, joined by met3 over their tops; C3 moved.
- **Taps tied only through the substrate.** Failed: LVS ("join them with metal"): tap strips of the
  detector reached vss only through the substrate. Fix: met1 ties to the ring.
- **A stacked via2/via3 left too little met3.** Failed: met3.6 (minimum area 0.24 um^2) at the two
  vdd via stacks of the top cell. Fix: a 0.6 um met3 pad under each stack.
- **The extracted core doubled every transient.** Failed: run C4 (clean-clone CI on the extracted
  core) took about 12 minutes a park run against 5 to 6 on the schematic, so CI would have run past
  100 minutes; it was stopped after 31 minutes. Cause: Magic extracts each finger and each unit as
  a device, 484 MOSFETs in the core against the schematic's 160 (121 of them shorted dummies).
  Fix: the benches simulate the extraction with parallel fingers merged (W, areas and perimeters
  summed, nf the count) and the shorted dummies left out (layout/merge_fingers.tcl), which keeps
  every wire capacitance.
- **The detector's operating point failed on the extracted core.** Failed: park bench at tt,
  mismatch sample 5: "singular matrix" at xtop.xcore.xpk_vcm. Cause: the `.nodeset v(vcm)=1.8`
  that the schematic of wurx_pkdet holds for the poly resistors' false root is not part of the
  extraction. Fix: the benches give the same guess by the extracted net's name
  (benches/rx_lib.tcl: vcm_nodeset; core.sp, limit.sp, s11.sp); ngspice ignores it on the
  schematic, where the node has another name.

- **The trim's MIMs each on their own bottom plate.** Failed: the kit's capm.2b/2b_a and Magic's
  capm.11 (bottom plates of different MIMs 1.2 um apart unless the gap is met3), with a met3 spine
  joining the plates. Fix: one met3 sheet a node under all its bank capacitors, the top-plate via
  islands 1.4 um from the MIMs.
- **The pair's vss port moved onto the kick lead.** Failed: LVS, kick shorted to vss, when the
  pair cell narrowed with its smaller tank MIMs. Cause: the port's place followed the cell's edge.
  Fix: the ports are placed from the pair's axis, and the cell is placed so that its axis stays
  over MON (x 41.5) whatever the MIM side.
- **via2 on 0.3 um met3 lines.** Failed: m3.4 and via2.5 (enclosure), and centred pads broke the
  met3 spacing to the neighbouring line of the trim's gate columns. Fix: pads pushed 0.05 um toward
  the side with no neighbour, and 0.7 um between stair levels.
- **The trim's code ended at the top of its range on the extracted core.** Seen: with the fixed
  MIMs at 26.35 um (sized on the old extraction with the bank as schematic) the code nearest
  2.44 GHz in the whole receiver was 4 at ss_hot and 199 at ff_cold, and the core bench (the core
  with its coils, no LNA or sampler) needed 251 at ff_cold. Cause: the drawn bank's top plates
  carry 38 fF a node of fringe to their bottom-plate sheet, which adds to the bank-off
  capacitance, and the smaller MIMs cut the pair cell's own wiring. Fix: fixed MIMs at 25.7 um,
  which centres the code: 32 at ss_hot, 120 at tt, 228 at ff_cold (AC, whole receiver).

## Recorded runs (outside CI, schematic + RTL; doc/recorded_runs.md)

- **The ramp's start level has memory, so a bit's regeneration depends on the bits before it.**
  Failed: the receiver from reset at ss_hot (`make sim_ss_hot`) read 1111 although the controller's
  own ramp-height search picked rh 13 (park 48): the cause given under attempt 3 above (the wake
  bench's two-code back-off) is not the whole story. Two bits with static logic at ss_hot (park 48,
  rh 13, the same seeded input noise; design runs "10" and "00"): the second, quiet bit read 1 in
  both, at 73 mV a node at the strobe, while the same quiet bit as the first bit of a run read 0 at
  8.3 mV. It is not the '1' before it: the second bit's waveforms are the same in both runs. The
  ramp MIM (vramp) started the first bit at 0.417 V (its rest, vst) and the second at 0.466 V.
  Cause: while ramp_en is low, MN2 resets vramp onto vst, which only the start-level replica MR0
  holds, at ~60 nA in weak inversion; the 2 pF MIM then settles with a time constant of about
  C n Ut / I = 1.5 us, against the 600 ns that ramp_en is low each bit. The generator units start
  in weak inversion, so +49 mV of start level is about three times their first current and ~1 Np
  more regeneration. The wake bench's ramp stand-in judges a first bit after the operating point,
  the weakest ramp, so it overrates the height. Fix: not made (rx_1011 has had its three attempts):
  vst needs a driven reset, a small buffer or a much stronger replica.
- **The retest at the admittance park trips on the input noise at tt too.** Failed: wake bench on
  the load path at tt: mismatch samples 1 of 3, and the supply at 1.62 and 1.98 V: the retest at P
  (one below the admittance threshold) tripped and the load held one code lower (trip_at_park 1).
  Cause: the Q-enhanced noise with the LNA's input noise reaches d within 16 strobes closer under
  the threshold than the estimate in doc/gain_budget.md (kT/C alone). The controller steps down as
  designed.
- **The wake bench's ramp stand-in judges a code that the load does not keep.** Failed: the same
  three runs read 0000: the ramp runs, at the admittance park, kept rh 4 to 6 (their quiet bits
  trip early, that close to the threshold), the load then held one code lower, and rh 2 to 4 gave
  a '1' too little regeneration to trip. Cause: the stand-in's ramp runs come before the load's
  retests and do not see where the retests end. Fix: not made (as above); the controller's own
  search after the retest, or the ramp runs at the held code, is the remedy.
- **ngspice stopped 34 ns into a '1' at -20 dBm.** Failed: wake bench on the load path at tt with
  the tone at 63.2 mV EMF peak: the load held the park 17 (trip_one_up 1, trip_at_park 0, no
  unknown line), then "time step too small" at 6.034 us at the controller's output bridge. Cause not
  isolated. Fix: not made; the case is listed (signoff/pending: recorded_runs).

## Controller flow (flow/ctrl_flow.tcl, OpenROAD on sky130hd; design runs)

- **The port buffers broke the 0.5 ns edge limit on the controls.** Failed: 24 outputs had 0.51 to
  0.54 ns edges at the slow corner. Cause: the flow's buffer_ports picked the delay cell
  clkdlybuf4s15_1, which the kit's Liberty gives the footprint of the buf cells, and repair did not
  swap it back. Fix: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4`.
- **A duty-cycle margin broke cmp_clk's output budget.** Failed: -7.7 ns of slack on cmp_clk. Cause:
  a 45/55 % duty cycle modelled as 10.2 ns of clock uncertainty between the two edges also landed on
  the 5 ns budget of cmp_clk, which the falling edge launches. Fix: the margin dropped; the paths
  between the two edges keep over 80 ns of slack.
- **An SDC that named a missing clock passed silently.** Failed: the figures came out unchanged.
  Cause: the flow and OpenSTA only warn (STA-0138). Fix: the script fails on any warning or error
  line in its timing log.

## Real-number model (model/wurx_model.sv, benches/model_run.sv, ctrl_tb; Icarus)

- **The comparator read x at every strobe.** Failed: ctrl_tb around the model counted unknown
  outputs from the first strobe. Cause: in Icarus, `$isunknown` of a concatenation of known signals
  returned 1. Fix: the test is `(^{...}) === 1'bx`.
- **The parameter reader crashed or misread names.** Cause: in Icarus, `string'(byte)` stops vvp, and
  `"\r"` is not an escape (it dropped the r of `ramp_s`). Fix: substr and numeric character codes.
- **The harness took 238 CPU-s a corner.** Cause: an Icarus step costs 15 to 60 us, and strong tones
  were stepped at the describing function's bound throughout. Fix: up to four ramp pieces in one
  step with one noise draw while the tank is linear, a longer step once a tone's envelope is
  steady, and fine BER points placed from the predicted crossing: about 115 s.
- **A compressed '1' read 2.3 % low at 10 ns steps under the ramp.** Cause: the trapezoid of |V|^2
  overstates the describing function's mean over a step of exponential growth. Fix: G over the step
  solved as a fixed point with the log mean of |V|^2: within 0.6 % of 0.5 ns steps (tests/model).
- **ctrl_tb's code-0 cases lost their paths around the model.** Cause: code 0's G is also the
  quench's, so where code 0 grows (the cases slow1, load_zero, load_one_zero, load_two_zero,
  load_two_slow0) each trial's oscillation carries into the next, which the stand-in did not model.
  Fix: those cases search the kick phase and tank frequency (and A1) on the bench's reference until
  the path they were made for appears, and print what they found.

## Model bench (benches/model.tcl; design runs at tt and ss_hot on the extracted core)

- **The ramp's current rang.** Failed: read at a 1 ns step with the trapezoidal rule, the coils'
  current rang by +-7 uA. Cause: ramp_en's edge strikes the tank's common mode, which that step
  cannot resolve, so the trapezoidal rule aliased it. Fix: Gear's rule for the ramp transients; it
  matched a 50 ps trapezoidal run within 0.1 uA.
- **A bisection silently returned 0 V.** Failed: the comparator's trip read 0. Cause: a loop vector
  was named `lo`, which is also a node name, so ngspice wrote the assignments into the transient's
  plot and lost them. Fix: prefixed vector names, and a result within 1 % of its range's end now
  fails the bench.
- **.noise aborted.** Cause: a `save` list left it no data. Fix: .noise runs before anything is saved.
- **The harness ran 23 minutes at ss_hot and stopped.** Failed: with the '0' error at the kept
  height at 0.38, the BER stayed near 1e-2 at every power, and the fine BER walk gave up before the
  sweep's top with no bracket. Cause: the '0's read alike at any power, so no power could reach
  1e-3, and the walk's step bound was shorter than the sweep. Fix: where half the '0' error is
  above 1e-3 the harness reports that floor without a sweep (12 s at ss_hot), and the walk's
  bound covers the whole sweep.

## Search kick (model bench, extracted core)

- **The kick leaves about a third of the planned amplitude.** Seen: one step on `kick` through the
  benches' 200 ps edge leaves 0.78 mV a node at tt (0.71 to 0.86 mV over the corners, an exponential
  fit of the envelope back to the edge), against the ~2.3 mV estimated for an ideal step on the
  2.6 fF capacitor. Cause (by hand, not simulated apart): 4.7 fC onto tp moves tp alone by about
  2.2 mV, which is 1.1 mV a node of differential amplitude, and an edge of 200 ps, about half an RF
  period, passes less of the step at the tank's frequency.
  Not changed in this cut: the model's search, with the measured kick, ends within 100 to 110
  cycles at the four corners (model bench), but the growth from the kick to d takes longer than
  planned, which widens the low dead zone (design review S3; a driver inverter in the core, e3, is
  later work).

## Frequency trim and the benches on the channel (wurx_ftune; park, wake, model and core benches)

- **The trim search did not settle.** Seen: park bench at tt (design run): ftune 108 gave the
  threshold at code 18 with G = -0.01 uS, so the park at 17, where 109 was nearer 2.44 GHz (0.89
  against 0.91 MHz); 109 gave G(18) = +6.7 uS, so the park at 18, where 108 was nearer. Cause: the
  bank's loss moves the threshold by a code when a code's G is near zero, and a code of park moves
  the resonance about 0.16 MHz, as much as the two candidates differ. Fix: when a pick returns to
  the previous round's (or after three rounds), the round whose resonance at its own park is
  nearest is kept.
- **ngspice printed resonances to six digits.** Seen: `echo` gives 10 kHz at 2.44 GHz, so the
  bench's check of its pick failed on near ties. Fix: the lines carry the resonance less 2.44 GHz.
- **The model's G table and the trim search used different sweeps.** Seen: at a code within
  0.1 uS of G = 0 the two disagreed on the threshold, and the model parked one code above the park
  that the trim was chosen at. Fix: the model's G table uses the search's own sweep.
- **The LSB step is larger than the bank's mean step.** Seen: bank alone (AC at 2.44 GHz,
  schematic): the LSB changes the tank by 3.1 fF a node at tt and 4.0 fF at ss_hot, against a mean
  of 2.6 fF a code over the 255 codes; the step at 2.44 GHz is 1.8 MHz at tt and 2.4 MHz at
  ss_hot, not the 1.4 MHz that range over codes gave. Cause: the kit's MIM edge bias (0.15 um tt,
  0.245 um ss) adds relatively most to the smallest capacitor, and the bits were made binary for no
  edge bias so that no code leaves a gap. Kept: the largest step stays under half the parked tank's
  widest bandwidth at ss_hot, and the row f0_on_channel holds the error to half of it.
- **The core bench found no resonance at ff_cold** (clean-clone CI of ae92a77: "the measure fpk
  found nothing"). Cause: its copy of the trim search took the susceptance's zero within 10 MHz of
  the |Z| peak; with the bank's loss the two lie further apart (the same failure as the park
  bench's at coil Q 8). Fix: the window is 40 MHz wide in the search and in the core bench's copy.
- **The receiver at tt read 0000 on the redrawn core** (wake bench, design run: loaded at P + 1 =
  19, the retest at P = 18 tripped too, the controller held at 17, and the '1' at the ramp height
  chosen at 18, rh 4, reached 37 mV at code 17 against a trip of 36 to 45 mV). Cause: with cal high
  the sampler's track-and-hold loads the tank only while cmp_clk is low: AC at code 18, ftune 119,
  G = +8.7 uS a node with cmp_clk low and -110 uS with it high (the resonance 21 MHz higher). A
  trial strobes at 5 MHz, half of each period in each state, so the envelope follows about the
  mean: the retest at 18 grew from 3 to 28 mV a node over its 16 strobes (the peaks in the high
  halves), while the park bench brackets the threshold with cmp_clk held low. The trim made it
  show at tt: the bank's loss and capacitance left G(18) only 8.7 uS above zero. Tried: the wake
  bench took P from the mean of the two states (tt 17, ss_hot 35, ss_cold 14, ff_cold 6; design
  runs at the four corners). Then P + 1 grew too slowly from the noise to trip within a trial's 8
  strobes at tt (it tripped later in the retest's 16) and did not trip at all at ss_hot (mean G
  -3 uS), and at tt the '0' read 1 (1111) at the height chosen at 17 (rh 12: the stand-in's
  first-bit runs miss the ramp's memory after a '1'); ss_cold read 1111 as before and ff_cold
  1011. Left: the bench parks at the static threshold less one, as the rows were defined, and
  prints the strobed threshold (thr_strobed_code); park_trial_quiet at tt is listed with this
  cause, and rx_1011_tt, a row met before, fails CI until it is met again. The fix is in the circuit: a sampler that loads the tank the same in both
  states (signoff/pending: sampler_load), with the bit decision's margins.
- **The faults took 14 minutes of CI** (C10: 829 s, against 321 s in C7). Cause: the model bench
  at ff_cold under the LNA's cascode fault spent 6.5 CPU-minutes on its ramp deck (a 1 ns step on the
  ramp's current) with KLU and abstol 100 pA, against 64 s with ngspice's defaults (the same deck run
  both ways, design run); the other transient decks gained 20 to 30 % from the two options. Fix: the
  ramp deck keeps the defaults; the model bench at the four corners gave the same verdicts with it
  (design runs), and in C11 the faults took 340 s and the whole CI 2.95 CPU-hours.
- **KLU has no .noise.** Seen: the model bench's park deck (a .noise run and a transient in one
  start) stopped with "Noise simulation is not (yet) supported with 'option KLU'" (design runs at
  the four corners). Fix: that deck keeps the default solver.
- **Fix of the tt 0000: a load twin in the sampler** (wurx_comp: MXP/MXN, pfets of the hold
  switches' size, and CXP/CXN, 2.6 x 2.6 um MIMs to VDD, gated by hsd = not hs). They close while
  the hold is open, so the tank sees one track load through a trial's strobe. Sized by AC with the
  wake bench's strobe deck on the extracted core (design runs at the four corners, at the codes
  around each threshold): with 3.2 x 3.2 um the high state lost 50 uS a node more than the low one
  and rang 4 MHz lower, with 2.8 x 2.8 um 17 uS, with 2.6 x 2.6 um 3 uS at tt and within 11 uS and
  0.8 MHz at ss_hot, ss_cold and ff_cold (against 80 to 174 uS and 21 MHz without the twin). The
  twin's open switches add capacitance to the tank, so the resonance at a given ftune falls about
  3.5 MHz (tt: ftune 116 in place of 119). Wake bench at tt (design run, extracted core):
  thr_strobed_code 19 = thr_code, loaded at 19, tripped and stepped to 18, whose retest stayed
  quiet; 1011 at rh 4.
- **The start level's memory, measured and fixed** (ramp bench at the park with a deterministic
  tone, design runs). The spread of the quiet bit after a rest, a '0' and a '1' was 0.62 to 3.13
  (max / min - 1) on the extracted core and 7.81 at ss_hot on the schematic. Cause: the weak
  start-level replica. Fix: the replica 16 times stronger (MR0 W=128u in 16 units, MP2 at MP0's L);
  the spread is then 0.001 to 0.014 on the schematic at the four corners and 0.025 (tt) and 0.022
  (ss_hot) on the extracted core. After a '0' and after a '1' agree within 1.5 % in every run: the
  memory came from the ramp moving vst, not from the bit's content.
- **The start-level replica carried twice its stated current.** Seen: a hand deck on the schematic
  gave 107 to 136 nA in MR0, not ~60 nA, and the W=0.5u L=12u copy's ratio to MP0 changed with the
  corner (0.064 at ss_hot, 0.085 at ss_cold). Cause: the long narrow PMOS does not follow MP0. Fix:
  MP2 at MP0's L (W=2.5u L=2u, ratio 1.10 to 1.11 at every corner); vst at ss_cold is 6.6 mV lower.
- **The kick driver's first drawing failed DRC** (core.toml: capm.2b_a in KLayout, capm.11 in
  Magic, 11 hits). Cause: the driver's vdd met3 line ran 0.4 um from C1's bottom plate, where a MIM
  wants 1.2 um from its bottom plate and 1.34 um from the capacitor to unrelated met3. Fix: the line
  moved to the far side of the driver; every driver met3 line is 1.5 um or more from the plate.
- **The ramp bench's tone left the linear range at ss_cold** (rh 24: the bit two codes up reached
  47 mV, and np_per_code read 0.160 against 0.235 with the tone halved). Fix: the bench judges
  ss_cold and ff_cold two codes lower (22, 14).
- **A back-off of six codes silenced the '1' at tt.** With RH_BACKOFF = 6 (1.2 Np at 0.2 Np a
  code) the wake bench at tt kept 6 and loaded rh 0, and read 0000 (design run, extracted core;
  at rh 4 it had read 1011); the model bench gave -63.3 dBm at tt, -68.8 at ss_hot and -63.3 at
  ff_cold (design runs). Cause: a code of rh is 0.54 Np at tt but 0.24 to 0.31 at the other corners
  (ramp bench), and the '1', bound by the limit cycle, clears the trip by only 1 to 2 dB (design
  review E6), so no code count gives 1.2 Np at every corner and keeps the '1' at tt. Left: two codes
  (1.08 Np at tt, 0.48 to 0.62 elsewhere); the '0' error at the height kept is a listed miss in
  ctrl_tb (ramp_bound) and stays open in signoff/pending until the bit decision's margin is sized.
- **The tank did not grow at the first code past the threshold after the controller set ftune**
  (wake bench, design runs on the extracted core with the load twin: ss_cold loaded at 15, G(15) =
  -22 uS a node by AC, the retest never tripped and the controller held 15 in oscillation, 1111;
  ff_cold the same, 0000). The tank stayed at 1 to 6 mV over 3 us where a static deck with the same
  code and strobes grew to its 12 mV limit cycle in about 1 us. Found by taking the static deck
  toward the co-simulation one change at a time: strobes, phase taps, the trim's alternation, the
  noise sources' breakpoints, rh, kick held high each left the growth as it was; ftune stepped
  from 0 to 39 at 0.85 us (as the controller does at reset release) stalled it (0.3 to 1.4 mV in
  2 us). Cause: the trim's switch nodes a_k, b_k had no DC path (drain and source "at vss through
  their junctions"): the gate's rising edge lifted them by its coupling and they stayed there, so
  the switches that had just turned on had less gate drive and more Ron, and the bank lost about
  20 uS a node more than in the static benches, which start from the operating point. Fix:
  MBAk/MBBk, W=0.42u L=0.5u NMOS gated by g_k, from a_k and b_k to vss (the same static deck with
  3 MOhm bleeds grew to 11.8 mV as before).
- **rx_1011, fourth attempt: met.** The row had missed in three recorded attempts (the '0' read 1 at
  the slow corners; then 0000 at tt on the channel). With the load twin, the driven ramp start, the
  trim's bleeds and the controller's back-off of two codes, clean-clone CI C13 (commit a24127f) read
  1011 at tt, ss_hot, ss_cold and ff_cold from a stored calibration one code stale (held 18, 37, 14,
  6; rh 2, 8, 22, 14), and park_trial_quiet (missed at tt and ss_hot before) was met at all four.
  What stays open is the margin behind it: the back-off is 0.47 to 1.04 Np, not 1.2, and the '1'
  clears the trip by 2.4 to 5.1 dB without offset (signoff/pending: rh_backoff_nepers, one_margin).
- **At exactly 20 uA of bias the stored calibration at tt read 0000.** The benches feed iref from
  20 uA with 1 MOhm to VDD, 20.95 uA at the pin at tt (operating point, D1). Fed by exactly 20 uA,
  the wake bench's last step from C13's stored calibration (loaded at 19, trim 15, rh 2, ftune
  116) held 18 as with the benches' source, but read every '1' as 0; with the benches' source it
  read 1011 (D1, extracted core + RTL). Cause, not isolated in D1: both runs held the same code, so
  what moved with the bias is the '1' at that code and height, and the load retests the code, not
  the height; the '1' at the strobe clears the trip by little (design review E6). Not fixed: the bit decision's
  margin (signoff/pending: one_margin); the datasheet states the current the figures are taken at.
