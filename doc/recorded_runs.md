# Recorded runs outside CI

The whole receiver on transistors with the controller's RTL co-simulated. The first section is on
the drawn core's extraction (2026-12-22), as are the next two; the others were run on the schematic, before the core was
drawn, on 2026-12-21 on this machine, one ngspice thread a run, with the input noise
of the wake bench's .noise step on the RF pin and fixed seeds. Each is a Makefile target (`make
sim`, `make sim_ss_hot`, `make rec_NAME`) writing its own folder under build/. The from-reset runs
ran at commit b8d785a, the others at 2f0fc26; the circuits and the controller are those of the
cut that carries this file (the later commits change the benches' text and the documents; the
benches' decks were diffed and are the same, apart from where the wake run stops: 150 ns after the
last bit at 2f0fc26 and later, one bit after it at b8d785a).

"Load" is the wake bench's path in CI: a stored calibration (the park P from the admittance plus
one, the trim from the bench's own trim run, the ramp height from its four one-bit runs less two)
loaded through the controller's port, retested, then 1011 at -65 dBm. "Reset" is the controller's
whole calibration from reset (trim search, threshold search, retest, ramp-height search).

## The receiver from reset, extracted core

`make sim` and `make sim_ss_hot` on the drawn core's extraction of this cut (load twin, driven ramp
start, kick driver, the trim's bleeds; the LNA, comparator and bias schematic; the controller's RTL
co-simulated, with the two-sided reload and RH_BACKOFF 2), run on 2026-12-22 from 23:15 UTC at
commit 2074d43's circuits (C13's), one thread each, side by side with rec_pm2: about 28 and 33
minutes of wall time. The datasheet's curve doc/bits.png comes from the tt run's table.

| run | corner | bits | errors | park | admittance threshold | rh | trim | search_cycles | power |
|---|---|---|---|---|---|---|---|---|---|
| make sim | tt | 1011 | 0 | 18 | 19 | 4 | 15 | 93 (cal_done at 19.0 us) | 3.859 mW |
| make sim_ss_hot | ss_hot | 1011 | 0 | 37 | 38 | 10 | 14 | 108 (cal_done at 22.0 us) | 3.956 mW |

At ss_hot the receiver from reset read 1111 before (schematic, rh 13), with the ramp's start level's
memory; the controller's own search (three quiet bits a height) now keeps 12 and loads 10.
The earlier make sim on the extracted core (73c35a5's circuits, before the load twin) read 1011
with park 18, rh 6 and 103 cycles.

## A stored code two below the park (two-sided reload), extracted core

`make rec_pm2`: the wake bench's load path at tt with the stored code at P - 2 (benches/wake.tcl
dload=-2) on the extracted core of this cut (load twin, driven ramp start, the trim's bleeds,
the controller with the two-sided reload and RH_BACKOFF 2), run on 2026-12-22 from 23:15 UTC on
this machine at commit 2074d43's circuits, one thread a run, beside the two from-reset runs below.

| run | corner | loaded | retests | held | admittance threshold | rh | bits | errors | cal_cycles | power |
|---|---|---|---|---|---|---|---|---|---|---|
| make rec_pm2 | tt | 16 (P - 2) | 4 | 18 (P) | 19 | 2 | 1011 | 0 | 57 | 3.852 mW |

The controller retested 16 (quiet), then 17 one up (quiet: it became the code to hold), then 18
(quiet), then 19 one up (tripped), and held 18: the code the CI run stepped down to from 19 (C13),
in 57 CLK5 cycles from reset release to cal_done, as ctrl_tb's case at P - 2 (57).

## The coils at Q 8, ss_hot (park bench)

`make rec_q8`: the park bench with wurx_top's coil Q at 8 instead of 10 (a crossing of the coils'
loss; the DAC's headroom, design review E5) at ss_hot, nominal draw, extracted core; run on
2026-12-22 on this machine (one thread, 128 s of CPU), in the working tree of commit ba61938 with
the benches' edits that follow it.

| ftune | f0 at the park (GHz) | threshold code | park | headroom -G(63)/G(0) | envelope ratio at the park | one code up | G at the park / one up (uS a node) |
|---|---|---|---|---|---|---|---|
| 22 | 2.4405 | 58 | 57 | 0.038 | 0.056 | 111.8 | +6.4 / -33.8 |

The DAC still spans the threshold with the coils 20 % lossier, with 4 % of headroom left (20 % and
more at Q 10: the row dac_headroom).

## The receiver from reset, schematic core

| run | corner | bits | errors | park | admittance threshold | rh | trim | search_cycles | power |
|---|---|---|---|---|---|---|---|---|---|
| make sim | tt | 1011 | 0 | 17 | 18 | 7 | 14 | 98 (cal_done at 20.0 us) | 3.827 mW |
| make sim_ss_hot | ss_hot | 1111 | 1 | 48 | 50 | 13 | 14 | 93 (cal_done at 19.0 us) | 4.517 mW |

At ss_hot the '0' read 1 although the controller's own ramp-height search picked the height: the
ramp's start level has memory (doc/failures.md, "Recorded runs").

## Mismatch (every device drawn, seeds 1 to 3), tt, load

`make rec_mismatch`. The issue asked for mismatch in the detector, comparator and sampler; the kit's
switch draws it in every device, the pair and the LNA included.

| sample | admittance threshold | rh kept / loaded | trim | retest | held | bits | errors | power |
|---|---|---|---|---|---|---|---|---|
| 1 | 19 | 4 / 2 | 14 | P + 1 tripped, P tripped too | 17 | 0000 | 3 | 3.726 mW |
| 2 | 19 | 6 / 4 | 19 | P + 1 tripped, P quiet | 18 | 0011 | 1 | 3.278 mW |
| 3 | 18 | 8 / 6 | 13 | P + 1 tripped, P quiet | 17 | 1011 | 0 | 3.267 mW |

One of three reads right. Sample 1: the load held one code under the ramp runs' code with rh 2, too
little regeneration for a '1'. Sample 2: the first '1' read 0, the first bit after the retests,
whose ramp starts lowest (the start level's memory).

## Bad inputs, tt

| run | what | outcome |
|---|---|---|
| rec_strong | a '1' at -20 dBm (63.2 mV EMF peak), load | the load held 17 (P + 1 tripped, P quiet), no unknown line; then ngspice stopped 34 ns into the first '1' (time step too small at the controller's output bridge, 6.034 us): no bit read. Listed |
| rec_quiet | no input at all, load | 0000: every bit read 0; held 17, rh 8 |
| rec_nobias | the bias current at zero, from reset | cal_err after 61 cycles (12.6 us), park 0, no hang, no unknown line; bits 0000; 0.242 mW |
| rec_rstmid | a second reset (300 ns) at 7.5 us, in the second bit, load | the controller restarted the load cleanly: cal_done rose twice, no unknown line, the second load held 17 (rh 8, trim 14) with cal_done at 12.0 us, and the 1011 after it read right (0 errors, 3.831 mW). (Its trip_at_park reads 1 only because that figure expects the two retests of one load and this run has two loads, four retests) |
| rec_vlow | supply 1.62 V at 27 C, load | 0000: admittance threshold 21, rh kept 6, loaded 4; P + 1 and P tripped, held 19; 3.032 mW |
| rec_vhigh | supply 1.98 V at 27 C, load | 0000: admittance threshold 18, rh kept 6, loaded 4; P + 1 and P tripped, held 16; 4.532 mW |

"No unknown line": no controller output sat at the bridges' unknown level (0.5 V) for 1 ns or more
(the wake bench's unknown_lines).
