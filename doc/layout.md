# The drawn core

layout/wurx_core.tcl draws wurx_core (spice/wurx_core.spice: the pair with its tank and kick
capacitors, the tank's frequency trim wurx_ftune, the quench DAC with its ramp, the peak detector)
in Magic from the kit's devices: MOSFETs, the poly resistors and the ramp's smaller MIMs are the
kit's PCells (`magic::gencell`); the two 25.7 um tank capacitors, the trim's sixteen MIMs, the
31.5 um ramp capacitor and the 1 um kick capacitor are painted. `make layout` writes build/layout/wurx_core.gds; `make
doc/layout.png` draws the picture below from it (doc/gen/layout_png.py, KLayout with the kit's layer
colours). signoff/core.toml signs the core off as drawn (kind analog): Magic's full DRC rules and
the kit's KLayout deck, LVS against build/spice/wurx_core_lvs.spice (the core's SPICE with its three
xschem leaves), the extraction, and the one row on the core alone. signoff/wurx.toml simulates that
extraction (capacitance to substrate and between nets, no wire resistance) in every bench, with the
parallel fingers of each device merged into one multi-finger device and the shorted dummies left
out (`make extract`: signoff's extraction, then layout/merge_fingers.tcl): the same circuit and all
2 290 fF of wiring in 207 MOSFETs instead of 615, which halves the time of every transient.

![the core](layout.png)

## Floor plan

| part | cell | size | where |
|---|---|---|---|
| DAC sinks, switches, code inverters | wurx_qdac_sink | 61.4 x 90.8 um | bottom left |
| shaped ramp (generator, ramp MIM, ramp copies) | wurx_qdac_ramp | 71.9 x 131.2 um | bottom right |
| pair with the tank MIMs, the kick MIM and its driver | wurx_pair | 72.4 x 34.0 um | above the sinks |
| frequency trim (eight bits of MIM pairs, switches and their bleeds, their inverters) | wurx_ftune | 44.0 x 69.7 um | above the pair, under the detector |
| peak detector | wurx_pkdet | 54.0 x 48.0 um | above the trim |

- The pair sits right above MON, the DAC's tail switch, so the tail runs 2 um straight up on met3
  into the pair's shared sources.
- The pair, the trim and the detector share one axis (x 41.5 um). tp and tn are 2 um met4 strips
  from the pair's drains up to the trim, whose met3 sheets under each node's eight bottom plates
  carry them on to the detector's followers; the coils attach at the pair (the ports tp, tn).
- The fixed tank MIMs are 25.7 um a side (31 um before the trim): the size that puts the trim's
  code for 2.44 GHz inside 0..255 with a margin at both ends on the extracted core (ss_hot near
  30, ff_cold near 228; doc/failures.md, "Core layout").
- The ramp MIM is in the ramp's bottom-right corner, the far side of the core from the tank; the
  detector's hold MIMs are at the detector's top edge, away from tp/tn.
- The eight nets that the DAC's two parts share (cd0..cd5, isum, ib) cross an 11.5 um channel
  between them, a met3 column each, 1 um apart.
- vdd reaches the parts that use it on met5 (a trunk up the channel's right side, branches to the
  ramp's and the detector's ports), and the pair's kick driver on met4 from the trunk just under
  the pair's bottom edge; no met5 passes over the tank. The parts' vss rings are joined in met1.
- Logic inputs (code5..0, q_off, rh4..0, ramp_en) enter on the bottom edge, ftune7..0 down the
  left edge, the detector's lines
  (vpk, vref, pk_rst, ib_pk) on the top edge, kick on the left edge, ib_dac at the bottom of the
  channel.

## Matching

- **Pair.** M1 and M2 are one row of eight 5 um fingers sharing diffusion, A A B B B B A A (ABBA
  of two-finger halves on one centroid), with a vss dummy at each end and a ptap ring of its own.
  tp takes drain strips 1 and 7, tn 3 and 5; the cross-couple links and the tank wiring are mirror
  images. C1 (tp) and C2 (tn) are mirror-placed either side of the row; the kick MIM sits under
  tp's via stack, and its driver (MK1, the port's inverter, and MK2, which drives the MIM's bottom
  plate kd; minimum devices, an NMOS band under a PMOS band in its own n-well) right below it,
  between C1 and the row's strap, its met3 lines 1.2 um or more from C1's plate. Only tp's side
  has it, as only tp has the kick MIM: kd couples 0.25 fF of wiring to tp and 0.01 fF to tn.
- **DAC sinks.** 63 unit devices (W=8 L=1) in 3 rows of 21 inside a ring of 52 dummies. MS0 is in
  the centre; every other unit pairs with its mirror through the centre, and the pairs take the bits
  in bit-reversed order (16 pairs MS5, 8 MS4, 4 MS3, 2 MS2, 1 MS1), so that every bit's centroid is
  the array's centre. The reference diode MB0 sits beside the array in the centre row. The switches
  and the logic are outside the array, the logic in its own n-well behind a ptap guard.
- **Ramp.** The ramp copies MA0..MA5 (unit W=2 L=0.5, 63 units) in a 4 x 16 common-centroid array
  with dummy rows above and below, the MSBs next to the centroid; the generator units MU0..MU4 and
  their cascodes MC0..MC4 on one 4 x 8 common-centroid map each; MP1 | MP0 | MP5 side by side,
  MPG/MPM interdigitated M G G M, MKA | MKB side by side, all in one orientation. The start-level
  replica MR0 (W=128 L=1) is one row of 16 diode-connected units of W=8 L=1, with a dummy at each
  end, right over the generator units' last row (the same L and orientation); MP2, which feeds it,
  has MP0's L (2 um) in the PMOS band.
- **Trim.** Bit k is one row of the trim, bit 0 lowest: the MIM on tp left of the axis and its
  mirror on tn right of it, the switch on the axis between them, turned a quarter so that its
  fingers stack up the axis, its two plates' leads combed out mirror-wise; the inverters are one row
  at the bottom edge, each gate line climbing the axis on its own met3 line. The switch's two bleeds
  (MBAk on a_k, MBBk on b_k, W=0.42 L=0.5) are mirror images 3.6 um either side of the axis, beside
  the switch's lower half: gate on an li bar into the switch's gate column, drain up on met1 to its
  plate's lead, source down to the ptap strip under the switch, which a met1 spine on each side
  (axis -/+4.5 um) joins row by row to the logic row's guard. tp and tn see the same stack-up bit
  for bit.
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
| area (wurx_core.area_um2) | 38 138 um^2 | signoff run signoff/core.toml -j 2, 2026-12-22 (design run, commit c999200): SIGNOFF PASS, its layout fault caught |
| wiring capacitance (wurx_core.wiring_fF) | 2 290 fF | the same |
| tp, tn: wiring capacitance, all / to vss | 144.5 / 90.0 fF, 144.7 / 89.9 fF | build/extracted/wurx_core.spice, the same layout (`make extract`) |
| threshold code, core with its coils (core bench, with the trim code that it finds for 2.44 GHz) | tt 17, ss_hot 34, ss_cold 12, ff_cold 7 (trim codes 168, 75, 84, 255; ff_cold at 2.4716 GHz with the whole bank on) | the same run |

The core bench's threshold at tt moved from 17 to 18 with the kick driver: code 17 was within
0.5 uS of G = 0 (-0.48 uS with the bench's ftune 169 on the core before the driver, +0.79 uS with
it; core bench at tt, design runs of 2026-12-22 on both layouts). The driver is the one change at
the tank: a minimum NMOS in series with the 2.6 fF MIM, where the bench's ideal source had none.
With the trim's bleeds drawn (commit c999200) it is 17 again, and ss_cold's 12: G at code 17 went
from +0.79 to -2.58 uS at tt and at code 12 from +4.46 to -1.65 uS at ss_cold, each at a trim
code one lower (tt 169 -> 168, ss_cold 85 -> 84); the likely cause, not isolated, is that a switch
that is on now has its drain and source held at vss and so its full gate drive (core bench, design runs of 2026-12-22: the layout of commit c936dd9
against that of c999200, each with its own schematic). ss_hot and ff_cold kept 34 and 7; ff_cold
ends at the bank's end on both, 2.4722 -> 2.4716 GHz (this bench has no load outside the core).
The bleeds add 16 devices and 12 fF of wiring (2 278 fF before), about 1 fF to each tank node; the
area is unchanged.

The tank nodes differ by 0.2 fF of wiring; the 1 um kick MIM adds ~1 fF to tp as a device. Of tp's
wiring, 38 fF (a quarter) is to the trim's top plates and their leads, in proportion to the bits
(17.5 fF to bit 7's): it lies in series with each switch, so it adds to the bit's own step.

## What the extraction moved

Schematic: the core's leaves (wurx_pair, wurx_ftune, wurx_qdac, wurx_pkdet, with the 25.7 um tank
MIMs) and their estimated wire loads (50 fF a tank node, 20 to 30 fF on the DAC's and the
detector's long nets). Extracted: the drawn core as the benches simulate it, with 15 fF a tank node
and 20 fF on vpk and vref for the runs outside the core (spice/wurx_top.spice). Each view at each
corner's nominal draw, from the model bench (its step 0 finds ftune and the threshold by AC as the
park bench does, its limit-cycle run gives A1): design runs of 2026-12-22, `signoff sim
signoff/wurx.toml model --corner C` with and without `--schematic`, in the working tree of commit
7c7690f with this cut's later bench edits (the circuits are this cut's).

| corner | ftune for 2.44 GHz | f0 at the park (AC), GHz | threshold code (admittance) | A1, mV a node |
|---|---|---|---|---|
| tt | 183 -> 119 | 2.4393 -> 2.4398 | 20 -> 19 | 39.0 -> 39.7 |
| ss_hot | 88 -> 30 | 2.4403 -> 2.4399 | 41 -> 38 | 35.3 -> 34.9 |
| ss_cold | 98 -> 41 | 2.4410 -> 2.4405 | 16 -> 15 | 36.2 -> 36.0 |
| ff_cold | 255 (the bank's end) -> 228 | 2.4942 -> 2.4396 | 7 -> 7 | 42.7 -> 43.0 |

- The drawn tank carries about 144 fF of wiring a node against the 50 fF estimated, plus the 15 fF
  left outside the core. The trim takes it back: 57 to 64 codes fewer at tt and the slow corners.
  The fixed MIMs (25.7 um) are sized for the drawn core, so the schematic cannot reach 2.44 GHz at
  ff_cold (the whole bank on leaves it at 2.494 GHz); on the extracted core every corner lands
  within half a step (row f0_on_channel).
- With the tank on the channel on both views, the extracted core's threshold is up to 3 codes
  lower (ss_hot): it reaches 2.44 GHz with fewer of the bank's switches on, and the on-switches are
  most of the bank's loss (174 uS a node with all on at tt, 12 uS with all off; doc/gain_budget.md).
- A1 moved by less than 0.7 mV (2 %), still short of the ~80 mV once aimed at (signoff/pending:
  a1_dead_zone).
- Before the trim (the 31 um tank MIMs, run C5) the extraction moved the resonance down by 1.7 to
  2.1 % at every corner (tt 2.4035 -> 2.3579 GHz) and the threshold by at most one code.
- The merged netlist against Magic's as written (before the trim; wake bench at tt, design run,
  commit 63cd9a9): 1011 with the park at 18, trim 14 and rh 6 on both. The samples of the park
  bench are other draws on the two: the kit draws a device's mismatch once, scaled by 1/sqrt(L W
  mult) of the whole device, so a merged device has its units' spread but not their sample.
- d is the comparator's, which stays schematic: d = 6.8 to 8.8 mV a node on the extracted
  receiver (model bench, design runs above: 7.4 tt, 8.8 ss_hot, 6.8 ss_cold, 6.8 ff_cold).

## Open points of the drawing

- The pair's 5 um fingers are contacted at one end only (the kit's PCell alternates the gate
  contacts of L = 0.15 fingers top and bottom): about 1.6 kOhm of poly a finger end to end, ~0.5
  kOhm effective. At 2.4 GHz that adds a loss of roughly omega^2 Cg^2 Rg, some tens of uS a node,
  which the capacitance-only extraction does not see. Shorter fingers (2.5 um, twice as many) or
  contacts at both ends would cut it by four.
- The tail picks up 10.8 fF of coupling to isum where the isum bar crosses MON's strips.
- MB0 has no dummy on its outer side; R1 of the detector has no twin on the vref side.
- The ramp part is taller than it needs (131 um, an empty column above its MIM), and the core's top
  right corner is empty: the outline is not compacted.
- No density fill; antenna rules are not run.
