# The drawn core

layout/wurx_core.tcl draws wurx_core (spice/wurx_core.spice: the pair with its tank and kick
capacitors, the quench DAC with its ramp, the peak detector) in Magic from the kit's devices:
MOSFETs, the poly resistors and the smaller MIMs are the kit's PCells (`magic::gencell`); the three
MIMs over the PCell's 30 um (the two 31 um tank capacitors and the 31.5 um ramp capacitor) and the
1 um kick capacitor are painted. `make layout` writes build/layout/wurx_core.gds; `make
doc/layout.png` draws the picture below from it (doc/gen/layout_png.py, KLayout with the kit's layer
colours). signoff/core.toml signs the core off as drawn (kind analog): Magic's full DRC rules and
the kit's KLayout deck, LVS against build/spice/wurx_core_lvs.spice (the core's SPICE with its three
xschem leaves), the extraction, and the one row on the core alone. signoff/wurx.toml simulates that
extraction (capacitance to substrate and between nets, no wire resistance) in every bench.

![the core](layout.png)

## Floor plan

| part | cell | size | where |
|---|---|---|---|
| DAC sinks, switches, code inverters | wurx_qdac_sink | 61.4 x 90.8 um | bottom left |
| shaped ramp (generator, ramp MIM, ramp copies) | wurx_qdac_ramp | 71.9 x 125.2 um | bottom right |
| pair with the tank MIMs and the kick MIM | wurx_pair | 83.0 x 34.0 um | above the sinks |
| peak detector | wurx_pkdet | 54.0 x 48.0 um | above the pair |

- The pair sits right above MON, the DAC's tail switch, so the tail runs 2 um straight up on met3
  into the pair's shared sources.
- The detector sits on the pair's tank taps: tp and tn are 2 um met4 strips that run straight from
  the pair's drains into the followers' gates, and the coils attach there (the ports tp, tn).
- The ramp MIM is in the ramp's bottom-right corner, the far side of the core from the tank; the
  detector's hold MIMs are at the detector's top edge, away from tp/tn.
- The eight nets that the DAC's two parts share (cd0..cd5, isum, ib) cross an 11.5 um channel
  between them, a met3 column each, 1 um apart.
- vdd reaches the three parts that use it on met5 (a trunk up the channel's right side, branches to
  the ramp's and the detector's ports); no met5 passes over the tank. The parts' vss rings are
  joined in met1.
- Logic inputs (code5..0, q_off, rh4..0, ramp_en) enter on the bottom edge, the detector's lines
  (vpk, vref, pk_rst, ib_pk) on the top edge, kick on the left edge, ib_dac at the bottom of the
  channel.

## Matching

- **Pair.** M1 and M2 are one row of eight 5 um fingers sharing diffusion, A A B B B B A A (ABBA
  of two-finger halves on one centroid), with a vss dummy at each end and a ptap ring of its own.
  tp takes drain strips 1 and 7, tn 3 and 5; the cross-couple links and the tank wiring are mirror
  images. C1 (tp) and C2 (tn) are mirror-placed either side of the row; the kick MIM sits under
  tp's via stack.
- **DAC sinks.** 63 unit devices (W=8 L=1) in 3 rows of 21 inside a ring of 52 dummies. MS0 is in
  the centre; every other unit pairs with its mirror through the centre, and the pairs take the bits
  in bit-reversed order (16 pairs MS5, 8 MS4, 4 MS3, 2 MS2, 1 MS1), so that every bit's centroid is
  the array's centre. The reference diode MB0 sits beside the array in the centre row. The switches
  and the logic are outside the array, the logic in its own n-well behind a ptap guard.
- **Ramp.** The ramp copies MA0..MA5 (unit W=2 L=0.5, 63 units) in a 4 x 16 common-centroid array
  with dummy rows above and below, the MSBs next to the centroid; the generator units MU0..MU4 and
  their cascodes MC0..MC4 on one 4 x 8 common-centroid map each; MP1 | MP0 | MP5 side by side,
  MPG/MPM interdigitated M G G M, MKA | MKB side by side, all in one orientation.
- **Detector.** The followers and the replica are one 16-finger row, R A B R R B A R (R replica,
  A tp follower, B tn follower), on one centroid; the sinks are one row, dummy | MR MR MB MS1 MS2 MB
  MR MR | dummy; the hold MIMs (vpk: C1 + C2, vref: C3 + C4) and the two 40 um bias resistors are
  mirror-placed.
- **Taps and guards.** Each part has a ptap ring on vss and tap strips between its rows; the
  logic of the DAC and the ramp is in n-wells with n-taps to vdd, behind ptap guards. vss is the
  only net on the substrate.

## Figures (signoff/core.toml, extracted layout)

| figure | value | run |
|---|---|---|
| area (wurx_core.area_um2) | 27 299 um^2 (155.9 x 174.8 um) | signoff run signoff/core.toml, 2026-12-21 |
| wiring capacitance (wurx_core.wiring_fF) | 1 860 fF | the same |
| tp, tn: wiring capacitance, all / to substrate | 112.3 / 97.9 fF, 113.0 / 98.4 fF | build/extracted/wurx_core.spice |
| threshold code, core with its coils (core bench) | tt 16, ss_hot 40, ss_cold 14, ff_cold 6 | the same run |

The tank nodes differ by 0.7 fF of wiring; the 1 um kick MIM adds ~1 fF to tp as a device.

## What the extraction moved

TABLE

## Open points of the drawing

- The pair's 5 um fingers are contacted at one end only (the kit's PCell alternates the gate
  contacts of L = 0.15 fingers top and bottom): about 1.6 kOhm of poly a finger end to end, ~0.5
  kOhm effective. At 2.4 GHz that adds a loss of roughly omega^2 Cg^2 Rg, some tens of uS a node,
  which the capacitance-only extraction does not see. Shorter fingers (2.5 um, twice as many) or
  contacts at both ends would cut it by four.
- The tail picks up 10.8 fF of coupling to isum where the isum bar crosses MON's strips.
- MB0 has no dummy on its outer side; R1 of the detector has no twin on the vref side.
- The ramp part is taller than it needs (125 um, an empty column above its MIM), and the core's top
  right corner is empty: the outline is not compacted.
- No density fill; antenna rules are not run.
