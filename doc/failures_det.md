# Design failures: peak detector and comparator (wurx_pkdet, wurx_comp)

Each note: what failed, its cause, its fix. Figures are from the schematics, in design runs of the
detector chain (the circuit of benches/detect.sp) unless a note says otherwise.

## A PMOS StrongARM on pfet_01v8 never resolved
- Failed: with pfet_01v8 input devices the internal nodes rose by only ~15 mV during a 10 ns strobe.
- Cause: the inputs sit one follower Vgs (0.72-0.80 V) below VDD. The kit's pfet_01v8 has |Vt| near 1 V,
  so the pair was deep in subthreshold.
- Fix, first: an lvt PMOS pair (pfet_01v8_lvt, L >= 0.35 um), whose Vsg equals the follower's Vgs at every
  supply. It was later replaced by an NMOS pair (see the mismatch note). The NMOS pair's overdrive ranges from
  ~0.2 V (ss_cold) to ~0.8 V (ff_cold). That mattered only while the width ratio carried the whole trip level.

## The width-ratio trip alone could not hold the trip amplitude across corners
- Failed: the comparator's trip from a 1.5x input width ratio was 20 mV at tt and ff_cold but 5 mV at
  ss_cold. Estimated from the detector's transfer at each corner, the chain's trip amplitude would then
  span about 70 to 120 mV, against 80-130 mV.
- Cause: a width ratio gives an offset of (Id/gm) ln(W1/W2). At ss_cold the lvt pair is in weak inversion
  and Id/gm is small and cold (n Ut ~ 28 mV).
- Fix: most of the trip level moved into wurx_pkdet as a current times a resistance. The 10 uA sink runs
  through R1 (high-po, ~3 kohm), so vpk sits 26-33 mV below s with no Vt in it. The comparator keeps a small
  width ratio, 6-15 mV. Result: trip_mv 97.8 (ss_cold) to 118.9 (ss_hot).

## Kickback ate the built-in trip
- Failed: on the lvt PMOS pair, a 1.25x ratio (5 um against 4 um) gave a comparator trip of only 0-8 mV in the
  chain. Unequal capacitance made it worse: vpk had 0.1 pF for a fast kick against vref's 0.5 pF.
- Cause: the wider M1 couples more of the tail's swing into vpk at the strobe. R1 hid C1 from that fast kick.
- Fix: a dummy gate on the narrower input's side: the width difference, with drain and source on the tail node
  (now M1D on inp). Both inputs carry equal gate area to the tail. The hold capacitance was also split so that
  vpk and vref each see ~0.5 pF (C2 at vpk, C1 at s). With this fix and the next, the comparator's trip follows
  the width ratio and is ~0 at equal widths.

## An SR latch with unequal input loads added -8 mV
- Failed: with equal input widths the comparator would read 1 at inp - inn = -8 mV (extrapolated from width
  ratios 17/16 and 20/16: -5.3 and +3.7 mV).
- Cause: the first NOR latch was skewed for its power-up state, and it loaded y with ~1.5 um more gate than x.
- Fix: the set and reset sides are alike. The power-up state comes from MPC (next note), not from a skew on x/y.

## The SR latch's operating point was metastable at ff_cold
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

## Tracking against a peak hold: the 800 ns droop target is not met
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

## Mismatch moved the trip from 62 to 127 mV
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
