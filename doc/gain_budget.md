# Gain budget of the shaped quench (design review R1; second review C2)

The numbers that sized the ramp and the trip level, at tt. Each input names the run that made it;
all are from the schematic. The linear-mode envelope of one tank node follows the SRO equation
(Hou, "Super-regenerative Receiver for UWB-FM", chapter 3):

    2C dA/dt = -G_net(t) A + i_d(t)

with C the capacitance of a node, G_net the node's net conductance (tank loss less the pair's gm,
less the ramp) and i_d the differential share of the LNA's current (half of it: the LNA drives tp
alone, so a node sees i/2).

## Inputs (tt)

| quantity | value | from |
|---|---|---|
| C a node | 2.15 pF | f0 = 2.429 GHz with 2.0 nH (wake bench, bracketing step) |
| one LSB of G_net near the threshold | 132 uS (codes 16 to 17) | wake bench, bracketing step: G(16) = +115 uS, G(17) = -17 uS |
| LNA Gm_eff (tank current per volt of source EMF) | 23.0 mS | s11 bench, gm_eff_ms |
| input-referred noise (EMF, 50 ohm source included) | 1.32 nV/sqrt(Hz) | wake bench, .noise step |
| trip level, tank amplitude a node | 41.6 mV (35.8 to 44.7 mV over corners) | detect bench, trip_mv (design runs of this cut) |
| ramp unit at the strobe | 14 uA, 58 uS of G_net (x1, x2, x4 by rh) | qdac bench (ramp current at 900 ns) |

## The two ends of the LSB, without the ramp (slots 1 to 4, T = 800 ns Q-enhanced)

| case | per-node amplitude | formula |
|---|---|---|
| '1' at -72 dBm (159 uV EMF, i = 3.66 uA), park one LSB below | 13.9 mV | i / (2 G) |
| '1' at -72 dBm, park at the threshold (G -> 0) | 0.34 V (the tank limits) | i T / (4 C) |
| '0', park one LSB below | 0.45 mV rms | (i_n / 4) / sqrt(G C), i_n = Gm_eff e_n = 30 pA/sqrt(Hz) |
| '0', park at the threshold | 4.5 mV rms | i_n sqrt(T / 2) / (2 C) |

A fixed trip level must sit above the worst '0' (4.5 mV rms; 3.7 sigma of a Rayleigh envelope for
1e-3 is 17 mV) and below the worst '1' (13.9 mV): it cannot at -72 dBm. A fixed ramp moves both
ends by nearly the same factor, so it cannot either: the regeneration that a ramp adds at G -> 0 is
G_ramp T_r / (3 x 2C), but at one LSB below it is smaller by up to LSB x T_r / 2C (9 Np over the
300 ns ramp). Hence the ramp-height search (controller, step 3).

## The bit path's trip against the limit cycle (tt, one-bit runs at the park)

At the strobe the tank cannot exceed the pair's limit cycle at the ramp's top. One received bit at
the park (code 17, tt; the logic lines driven by bench sources as the controller drives them; the
wake bench's input noise; design runs of the schematic before the trip was lowered), tank
amplitude a node at the strobe:

| rh | 8 | 12 | 16 | 20 | 24 |
|---|---|---|---|---|---|
| quiet '0' | 4.5 mV | 24 mV | 73 mV | 85 mV | 96 mV |
| '1' at -65 dBm | 52 mV | 66 mV | 79 mV | 92 mV | 103 mV |

A '1' settles to ~24 mV before the ramp and a '0' to ~3 mV; the ramp lifts both, the '1' to the
limit cycle. A trip at ~100 mV sits on the limit cycle itself: no height separates '1' from '0'
there, and the ramp-height search kept rh = 27, where both stay under it (the first cut's and
attempt 2's 0000). The trip is now ~40 mV a node (detect bench: 41.6 mV tt, 44.7 ss_hot, 35.8
ss_cold, 37.7 ff_cold), inside the window at rh ~8: the wake bench at tt keeps rh = 8 ('0' 8.6 mV at
the strobe) and reads 1011. The margin of the '1' over the trip at the kept height is about 1.25 at
tt (52 against 42 mV): the limit cycle's A1 (~40 mV) bounds it, and a larger A1 would widen it.

## The ramp-height search

The ramp copies the parked code: a copy of the DAC's six binary sinks, switched by the same code
bits and driven from one diode, carries rh x code x one time shape. It therefore scales with the
tail current, while one LSB of G_net (32 uA) runs from 50 uS at ss_hot to 268 uS at ff_cold (tank
bench, at the receiver's critical currents). No ramp fixed in current serves both ends: for a
square-law ramp over the 300 ns from ramp_en to the strobe, ss_hot needs at least 235 uA at rh = 31
for 5 Np, and ff_cold allows at most 160 uA for steps of 1.2 Np. The shape comes from five binary
generator units (rh) driven by a 0.75 V/us MIM ramp from weak inversion, each capped by a limiter
derived from the sinks' mirror, so the current rises late and steeply toward a current-defined top
at the strobe.

| corner (park code) | ramp at the strobe, rh = 1 / 8 / 31 | rh 31 over the code's current | largest step, park at the threshold | span at rh 31, park one LSB below |
|---|---|---|---|---|
| tt (16) | 8.7 / 63.0 / 237.9 uA | 0.47 | 0.91 Np | 18.7 Np |
| ss_hot (45) | 8.5 / 120.6 / 455.1 uA | 0.33 | 0.54 Np | 10.4 Np |
| ss_cold (16) | 2.8 / 47.4 / 181.1 uA | 0.36 | 0.74 Np | 11.5 Np |
| ff_cold (5) | 3.6 / 23.2 / 87.2 uA | 0.54 | 0.98 Np | 12.7 Np |

Currents from the qdac bench (tail held at the park's voltage); Np from them with the LSB and C per
node of the tank bench (133, 50, 142, 268 uS; 2.12, 2.39, 2.36, 1.88 pF) and the pair's measured
compression of G(I). A tank transient at tt (pair, coils, DAC; a design run) regenerated 6.6 Np at
rh = 8 where this calculation gives 7.6: the span is about 13% optimistic and the step about 13%
conservative. The ramp adds no current while ramp_en is low (under 2 nA). All from the schematic,
before the sampler's load was added to the tank (it adds 57 to 108 uS a node of loss and raises
each corner's critical current, which the ramp follows).

The controller keeps the largest height at which every judged quiet bit stays quiet, less a
back-off of RH_BACKOFF codes (rtl/wurx_ctrl.sv). The search is binary over rh[4:1], heights two
codes apart: three quiet bits keep each of the heights 16, 8 and 4 codes up, two the last (2), and
the first trip rejects a height; eleven bits at most, as before. The noise envelope is Rayleigh,
so a height that trips a share p of quiet bits trips p^(e^(2 s)) after s Np less: the back-off
must be a regeneration of about 1.2 Np (p^11), not a code. A code of rh is 0.52 Np at tt, 0.28 at
ss_hot, 0.24 at ss_cold and 0.37 at ff_cold (ramp bench at the park, extracted core, clean-clone
CI C13), so 1.2 Np is three codes at tt and four or five elsewhere. Six codes (1.2 Np at 0.2 Np a code) were tried and left:
the wake bench at tt then kept 6 and loaded rh 0 and read 0000, where rh 4 (kept less two) had
read 1011 (design runs, extracted core), and the model lost the '1' at tt, ss_hot and ff_cold (the
table below). RH_BACKOFF is two codes: 1.04 Np at tt and 0.47, 0.56 and 0.74 Np at ss_cold, ss_hot
and ff_cold, where the mean '0' error at the height kept is above the 1e-3 aimed at; ctrl_tb
prints it at each corner's nepers a code (ramp_bound, a Rayleigh envelope at that step: the
worst over every noisy height and chance, above what rh = 0 gives) and lists the corners over
1e-3 as misses: 3.7e-2 at ss_cold's 0.235 Np a code, 2.5e-2 at ss_hot's 0.281, 1.3e-2 at
ff_cold's 0.372 and 4.6e-3 at tt's 0.519 (ctrl_tb, RTL in Icarus, each the worst over the noisy
height and its chance). The model, whose ramp regenerates more a code, keeps its '0' error at 0
of 10 000 at tt, ss_hot and ff_cold and 5.8e-3 at ss_cold (C13). The '1' bounds the back-off: it is held by the limit cycle and clears the trip by
only 1 to 2 dB (design review E6), so a larger back-off waits for the bit decision's margin (A1,
the ramp's last step and the trip sized together).

The model does not bear six codes out either (model bench, parameters from the
extracted core, design runs of 2026-12-22 on this cut, one run a corner, 10 000 bits a point; the
harness alone rerun on each run's parameters for the other back-offs):

| back-off, codes | tt: rh (seed 1), sensitivity | ss_hot: rh, sensitivity | ff_cold: rh, sensitivity |
|---|---|---|---|
| 1 | 3, -72.58 dBm | 9, none to -20 dBm (the '0' error 1.3e-2) | 13, -75.22 |
| 2 | 2, -67.65 | 8, -89.85 | 12, -71.26 |
| 3 | 1, -63.42 | 7, -83.85 | 11, -68.56 |
| 4 | 0, -63.33 | 6, -77.79 | 10, -66.40 |
| 6 | 0, -63.33 | 4, -68.84 | 8, -63.34 |

The '0' error at the kept height is 0 of 10 000 in every run but ss_hot at one code; the search
ends in 85 to 110 cycles (20 seeds). The model's ramp regenerates 1.0 to 1.7 Np a code (its ramp
table over 2C, small signal), where the quiet bits on transistors grew 0.23 to 0.4 Np a code (tt at
code 17, one below the park): a code's nepers depend on where the park lies in its LSB, since a
tank parked well below its threshold holds its noise near equilibrium until the ramp overcomes
G_park, while one parked near it regenerates from the ramp's start. A back-off in codes sized for
the smallest step then gives up several nepers of the '1' on a chip parked near its threshold, and
in the model no single count serves all three corners (tt wants one code, ss_hot at least two).
The fix lies with the bit decision's margins (A1, the ramp's last step and the trip, so that the
'1' clears the trip by 3 dB at the backed-off height), or a back-off measured in nepers on the chip.

The '1' against the trip (C13, no offset): the ramp bench's '1' at -65 dBm (no noise) at its fixed
height reaches 53.0 mV a node at tt (rh 4), 74.2 at ss_hot (rh 12), 54.6 at ss_cold (rh 22) and 45.8
at ff_cold (rh 14), against the model bench's bit-path trip of 39.1, 41.1, 32.6 and 34.7 mV: 2.6,
5.1, 4.5 and 2.4 dB. The wake bench loaded 22 and 14 at ss_cold and ff_cold, the same heights, and
2 and 8 at tt and ss_hot, below them, where the '1' is smaller. The 3 dB at 4 sigma of the chain's
offset (design review E6) is not met (signoff/pending: one_margin).

## The threshold search's detection level and its dead zones

The search judges the tank itself: the comparator's track-and-hold samples tp and tn, and a trim
sets its level d (sampler bench: 6.5 to 6.9 mV a node for "+d" at the four corners; trim step 1.15
to 1.19 mV a node). Each trial strobes through four sampling taps and both polarities, so a tank
of amplitude at least about 1.3 to 1.7 d trips within 8 strobes at any RF phase (sampler bench,
a_pred over a_d). Past the threshold the pair's limit cycle is A = A1 sqrt(dG / LSB), with A1 = 43.6
(tt), 38.4 (ss_hot), 39.8 (ss_cold) and 47.4 mV (ff_cold) (limit bench, pair + coils + DAC):

- The park lands one code high when the first code past the threshold lies within
  (1.7 d / A1)^2 of an LSB of it: 0.07 LSB at tt, 0.09 at ss_hot: about 7 to 9% of chips.
- It lands one code low when the Q-enhanced noise just below the threshold reaches d within a
  trial: sqrt(kT/C x G_noise / G_net) is about 1.4 mV rms at 0.05 LSB, so this zone is a few
  hundredths of an LSB by that estimate. The transistors say otherwise: with the LNA's input noise
  on the RF pin (noise_nv 1.3 to 1.8 nV/sqrt(Hz)), the 16-strobe retest at the code one below the
  admittance threshold tripped at ss_hot (run C1, 0.8 LSB below) and in three of five runs at tt
  (mismatch sample 1 of 3, and the supply at 1.62 and 1.98 V; doc/recorded_runs.md), and the
  controller held one code lower. The low dead zone is wider than estimated; it has not been
  measured as a fraction of an LSB.

A1 stays near 40 mV against the 80 mV aimed at: doubling it needs about twice the pair's overdrive,
which raises the critical current to about 3 mA at ss_hot, past the DAC's 2.02 mA full scale
(limit bench and a hand estimate). It is listed in signoff/pending (a1_dead_zone).

## The frequency trim: its step, its loss and the DAC's headroom

The tank is tuned to 2.44 GHz by wurx_ftune (an 8-bit binary bank of MIMs on tp and tn, switched
by NMOS). Its loss is part of the tank's, and so of every threshold. The bank alone across tp-tn
(AC at 2.44 GHz, schematic leaf, design runs of 2026-12-22), per node:

| corner | code for 2.44 GHz (extracted core, whole receiver) | bank's conductance at that code | with every bit off (the off switches' junctions) | the on switches' share | bank's capacitance at that code |
|---|---|---|---|---|---|
| tt | 120 | 174 uS | 12 uS | 162 uS | 418 fF |
| ss_hot | 32 | 95 uS | 16 uS | 79 uS | 218 fF |
| ss_cold | 41 | 91 uS | 15 uS | 76 uS | 242 fF |
| ff_cold | 228 | 170 uS | 8 uS | 162 uS | 602 fF |

(The on switches' share is the difference of the two columns before it, since an on bit's MIM
hides its switch's junction.) Against the tank's own loss with the pair off (G(0): about 3.5 mS at
tt, 4.7 mS at ss_hot) the bank adds 2 to 5 %. At ss_hot the bank runs mostly off, where the DAC is
shortest.

DAC headroom on tank loss, -G(63)/G(0) at the trimmed code (each G at its own resonance; AC on the
extracted core, whole receiver): 0.26 to 0.28 at ss_hot over six mismatch samples and 0.92 to 0.96
at tt (park bench, design runs on this cut's core); the CI run's figures are in the datasheet. With
the tank at 2.44 GHz instead of 2.225 GHz, the coils' parallel loss (Rs / (omega L)^2) is about
17 % lower at ss_hot, which gives back more than the bank takes: the thresholds at ss_hot fell from
51-53 to 37-39. With the tank coils at Q 8 instead of 10 at ss_hot (AC design run, ftune 32, a
crossing) G(63) is still negative (-138 uS a node against G(0) = 5.82 mS): the DAC still finds a
threshold, near code 60, with about 2 % to spare. `make rec_q8` (the park bench with the coils at
Q 8, ss_hot, nominal draw; 2026-12-22, doc/recorded_runs.md) found the threshold at code 58, ftune
22 (2.4405 GHz), headroom 0.038, with the park at 57 decaying (envelope ratio 0.056) and 58 growing
(112).

Step and bandwidth. One LSB of the bank moves the tank by 3.1 fF a node at tt, 4.0 fF at ss_hot,
2.3 fF at ff_cold: a step at 2.44 GHz of 1.65 MHz at tt and 2.18 MHz at ss_hot on the extracted core
(park bench's f_step_mhz; 2.28 MHz at ss_cold, 1.32 MHz at ff_cold). The parked tank's widest
bandwidth (one LSB of G_net over 2 pi C; model bench, design runs of 2026-12-22 on the extracted
core) is 9.7 MHz at tt (LSB 127 uS, C 2.08 pF a node), 5.2 MHz at ss_hot (67 uS), 11.1 MHz at
ss_cold (145 uS) and 19.4 MHz at ff_cold (257 uS), so a tone half a step off loses at most 0.12,
0.71, 0.18 and 0.02 dB (doc/datasheet.md, "Frequency trim").

## The ramp's start level and the nepers a code (ramp bench)

The ramp starts each bit from vst, onto which MN2 resets the ramp MIM while ramp_en is low. With
the former start-level replica (MR0 W=8u fed by MP2 W=0.5u L=12u) vst settled in about
1.5 us against the 600 ns that ramp_en is low, so the charge that the ramp MIM dumps onto vst at
each ramp_en fall raised the next ramp's start and a bit's regeneration depended on the bits before
it. The replica is now 16x stronger (MR0 W=128u, MP2 W=2.5u L=2u, about 2.1 uA at tt) and settles
within the low time.

benches/ramp.tcl (row ramp_memory, at most 0.1 at the four corners) runs the whole receiver at the
park P (rx_lib.tcl's tune), the logic lines driven by bench sources as in a received bit, at a
fixed ramp height h a corner: [rest] 0 0 and [rest] 1 0 in two transients (the rest is the
operating point, ramp_en low), the '1' a -65 dBm tone at the transient's resonance. Every '0'
carries the same small tone, 1.5 uV EMF peak, restarted in phase at each bit, so the quiet bits
compare like for like (input noise would give each bit another sample). The figure is the tank's
amplitude a node at the strobe (max over 880 to 900 ns of the bit, as the wake bench's ramp trials
read it). np_per_code = ln(A(h + 2) / A(h)) / 2 from quiet bits after a rest. h is the height
that the wake bench loaded in run C11 at tt and ss_hot (4 and 12; h + 2 is the height its search
kept) and 2 below it at ss_cold and ff_cold (22 and 14, against 24 and 16): at the loaded heights
there the tone took the quiet bit at h + 2 to 44 to 47 mV a node, out of the linear range (below).

Linearity (tt, extracted core, the former replica): with the tone halved to 0.75 uV the quiet
amplitudes fell to 0.59 of their values (rest 10.80 to 6.40 mV, after a '0' 25.51 to 15.02 mV, at
h + 2 31.88 to 18.88 mV) and np_per_code stayed 0.541. With no tone at all the quiet bits still
reach 2.7 mV at rh 4 (rest), 4.1 mV after a '0' and 4.7 mV at rh 6: the logic edges' own seed,
the same in every bit. So the response is the tone's, proportional, plus that fixed seed, and
amplitudes up to ~32 mV a node at tt are linear. At ss_cold (schematic, the 16x replica, rh 24 and
26) the halved tone left 0.62 of the amplitude at rh 24 (33.96 to 20.91 mV) but 0.71 at rh 26
(46.79 to 33.45 mV): compressed there, so np_per_code read 0.160 with the 1.5 uV tone and 0.235 with
0.75 uV. The bench therefore judges ss_cold and ff_cold 2 codes lower (rows marked * in the table
below were run at the loaded heights, before that change).

Quiet bit amplitude a node at the strobe (mV), spread (largest over smallest, less 1), and the
'1' of [rest] 1 0 at its strobe. Design runs of 2026-12-22, ramp bench, tone 1.5 uV unless said:
"before" on commit 3c198ea's core (the former replica), "after" on the merge 24b0407 (the 16x
replica; its layout redrawn in c936dd9, extracted again for the extracted rows). On the schematic
at ff_cold the trim's full scale (ftune 255) leaves the tank at 2.494 GHz: the tone goes where the
transient rings, so the figures hold, off the channel.

| corner | view | core | P / ftune | h | rest | after '0' | after '1' | ramp_memory | np_per_code | '1' |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | before | 18 / 119 | 4 | 10.80 | 25.51 | 25.89 | 1.397 | 0.541 | 52.5 |
| ss_hot | extracted | before | 37 / 30 | 12 | 21.77 | 89.85 | 89.86 | 3.128 | 0.290 | 74.7 |
| ss_cold | extracted | before | 14 / 41 | 24 * | 35.18 | 66.79 | 66.78 | 0.899 | 0.153 | 60.8 |
| ff_cold | extracted | before | 6 / 228 | 16 * | 20.96 | 33.96 | 33.98 | 0.621 | 0.293 | 48.3 |
| tt | schematic | before | 19 / 183 | 4 | 7.35 | 14.32 | 14.52 | 0.974 | 0.569 | 52.0 |
| ss_hot | schematic | before | 40 / 88 | 12 | 10.03 | 88.22 | 88.37 | 7.814 | 0.276 | 76.4 |
| tt | schematic | after | 19 / 183 | 4 | 6.90 | 6.94 | 7.01 | 0.016 | 0.554 | 51.8 |
| ss_hot | schematic | after | 40 / 88 | 12 | 9.10 | 9.06 | 9.16 | 0.011 | 0.260 | 75.6 |
| ss_cold | schematic | after | 15 / 98 | 24 * | 33.96 | 34.19 | 34.26 | 0.009 | 0.160 | 62.0 |
| ss_cold | schematic | after, tone 0.75 uV | 15 / 98 | 24 * | 20.91 | 21.15 | 21.20 | 0.014 | 0.235 | 62.0 |
| ff_cold | schematic | after | 6 / 255 | 16 * | 32.89 | 32.91 | 32.93 | 0.001 | 0.142 | 49.2 |
| tt | extracted | after | 18 / 119 | 4 | 9.71 | 9.82 | 9.95 | 0.025 | 0.542 | 52.2 |
| ss_hot | extracted | after | 37 / 30 | 12 | 18.17 | 17.96 | 18.34 | 0.022 | 0.288 | 73.9 |
| ss_cold | schematic | after | 15 / 98 | 22 | 21.19 | 21.39 | 21.45 | 0.012 | 0.236 | 59.2 |
| ff_cold | schematic | after | 6 / 255 | 14 | 17.65 | 17.66 | 17.67 | 0.001 | 0.311 | 46.3 |

Before, the quiet bit after a '0' or a '1' was 1.6 to 8.8 times the one after a rest (the two alike
within 1.5 %: the ramp, not the bit's content, moves vst); with the 16x replica the three lie
within 2.5 % at every corner run, so a ramp trial from rest (the wake bench's, and the first bit
of the controller's search) now stands for every bit. The amplitude after a rest barely moved
(tt 7.35 to 6.90 mV, ss_hot 10.03 to 9.10 mV on the schematic): every bit now regenerates as the
first one did: the controller's search from reset, whose later bits regenerated up to 8.8 times
more than the first at ss_hot, should now keep a higher height there (not run here).

np_per_code (nepers a code of rh, linear range): 0.54 to 0.55 at tt (rh 4 to 6), 0.26 to 0.29 at
ss_hot (rh 12 to 14), 0.236 at ss_cold (rh 22 to 24; 0.235 at rh 24 to 26 with the halved tone)
and 0.311 at ff_cold (rh 14 to 16) on the 16x replica; the
memory did not change it where the bits were linear (tt 0.541 before, 0.542 after, extracted).
Against the back-off of one 1.2 Np step that the ramp-height search assumes (design review E2), a
code is 0.45 of that at tt and about 0.2 at the slow corners.

Cost: 3.3 to 5.5 CPU-minutes a corner (user time of the runs above; two ngspice starts side by
side, then one), against 3 aimed at: the two three-bit transients are 1.7 us of receiver each.
