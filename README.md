# wurx

A 2.4 GHz super-regenerative on-off-keying wake-up receiver for SKY130, from RF pin to data bit, for
short-range sensor-network radios. The tank rests just below oscillation (Q-enhanced) at a quench-DAC
code that the receiver finds itself at power-up, and a slope-controlled ramp drives it into
regeneration once per bit: a shaped quench. Supply 1.62 to 1.98 V, -40 to 85 C, 1 Mb/s.

Every analog block is on transistors (xschem schematics) and the controller is synthesisable
SystemVerilog co-simulated in ngspice. The core (the pair with its tank, the quench DAC with its
ramp, the peak detector) is drawn in Magic and every bench simulates its extraction. The threshold search judges the tank itself:
the comparator has a second input, a track-and-hold on the tank nodes with an offset trim that
the controller searches at every start, so a trial trips at 7 to 9 mV a node. A real-number model
of the receiver (model/wurx_model.sv) takes its parameters from block simulations at each corner in
the same CI run and, with the controller, gives the search's length, the threshold against the
transistors' and the sensitivity; the controller goes through the kit's stock OpenROAD flow
(flow/). The datasheet is doc/datasheet.md. `signoff/pending` lists every unmet row with its cause.

## Block diagram

```
            bench: IREF 20 uA   CLK5 5 MHz   QCLK 1 MHz (bit-aligned, rising with CLK5)   VDD
                       |            |            |
 RF pin --Lg(9 nH, off-chip)--[pad+ESD]--[LNA]--out--> tp ===== tank ===== tn <--outd (idle twin)
 50 ohm                        Ls 2.5 nH  cascode      |  cross-coupled NMOS pair  |  coils 2 nH Q10 to VDD
                                                       |           tail            |  MIM 1.40 pF a node
                                                       |  [ftune: 8-bit bank of switched MIMs, tp to tn]
                                                       |            ^  ftune[7:0]  |
                                                       |            |              |
                                                       |  [quench DAC: 6-bit code -> standing current;
                                                       |   ramp = copy of the code's sinks x rh x shape]
                                                       |            ^  code[5:0] rh[4:0] q_off ramp_en kick
                                                 [peak detector: differential NMOS followers + replica]
                                                  |     vpk, vref   ^ pk_rst
                                                  |  [comparator: StrongARM on vpk - vref (bits, cal low);
                                                  +-->  track-and-hold on tp, tn + trim + 4 phase taps
                                                        + second StrongARM (search, cal high); SR latch]
                                                            | cmp       ^ cmp_clk cal ph[1:0] trim[4:0]
                                                 [wurx_ctrl, SystemVerilog, CLK5] --> data, valid, cal_done, cal_err
                                                            ^ load, code_in[5:0], trim_in[4:0], rh_in[4:0], ftune_in[7:0] (a stored calibration)
```

| cell | kind | ports |
|---|---|---|
| wurx_lna | xschem/wurx_lna.sch | rfin ls out outd ib vdd vss |
| wurx_pair | xschem/wurx_pair.sch | tp tn tail kick vss |
| wurx_ftune | xschem/wurx_ftune.sch | tp tn ftune7..ftune0 vdd vss |
| wurx_qdac | xschem/wurx_qdac.sch | code5..code0 rh4..rh0 q_off ramp_en tail ib vdd vss |
| wurx_pkdet | xschem/wurx_pkdet.sch | tp tn vpk vref pk_rst ib vdd vss |
| wurx_comp | xschem/wurx_comp.sch | inp inn clk out sp sn cal ph1 ph0 trim4..trim0 vdd vss |
| wurx_bias | xschem/wurx_bias.sch | iref ib_lna ib_dac ib_pk vdd vss |
| wurx_coil | spice/wurx_coil.spice | a b (params L, Q at 2.44 GHz, 27 C; loss in the kit's metal-5 resistor) |
| wurx_core | spice/wurx_core.spice; drawn by layout/wurx_core.tcl | pair + ftune + qdac + pkdet, signed off as drawn (signoff/core.toml) and simulated as extracted |
| wurx_top | spice/wurx_top.spice | rfin code5..code0 rh4..rh0 ftune7..ftune0 q_off ramp_en kick pk_rst cmp_clk cal ph1 ph0 trim4..trim0 cmp iref vdd vss |
| wurx_ctrl | rtl/wurx_ctrl.sv | clk rst_n qclk cmp load code_in[5:0] trim_in[4:0] rh_in[4:0] ftune_in[7:0] -> code[5:0] rh[4:0] trim[4:0] ftune[7:0] ph[1:0] cal q_off ramp_en kick pk_rst cmp_clk data valid cal_done cal_err |
| wurx_model | model/wurx_model.sv | the pins of wurx_top in its order, buses as vectors; rfin (the tone's EMF peak), iref, vdd and vss are reals |

Against the architecture's port list: the DAC, core, top and controller carry the ramp height
`rh[4:0]` (doc/gain_budget.md); the LNA has the port `ls` for its degeneration coil, which sits
outside it; wurx_bias has no `ib_cmp`, since both StrongARM latches are clocked and take no bias;
wurx_comp's sampler inputs are `sp sn` (the tank nodes). The controller's load port restores a
stored calibration, as after a sleep: the park code, the sampler's flip code (trim_in), the
ramp height and the tank's frequency trim (ftune_in). ftune_in is taken at every reset release, load
high or low, and held until the next reset (0 while reset is low): it is a factory trim that the
integrator stores (doc/datasheet.md gives the procedure that finds it from the pins); a frequency
calibration against CLK5 and tuning to other channels are later work. The load skips the trim and ramp-height searches and retests both ways: the loaded code
must stay quiet for 16 strobes and the code one up must trip. A trip at the loaded code steps it
down one code and retests, up to three codes below (the code above a step down is known to trip);
a quiet code one up becomes the code held and the next one up is retested, up to three codes above.
Past three steps either way, a trip at code 0, a quiet code 63, or a stored trim that leaves the
detection levels out of range fall back to the whole calibration from the trim search. ctrl_tb:
23 CLK5 cycles from release to cal_done when the stored code holds, at most 71 stepping down, 88
stepping up, 222 through a fallback (load_cycles, load_step_cycles, load_up_cycles,
load_fallback_cycles).

## Calibration and the per-bit sequence

At reset release the controller searches the trim with the tank quenched (5 strobes), then the
DAC code: seven binary trials over 65 outcomes, each one quench cycle, a step on `kick` (0.7 to 0.9 mV a node
through the bench's 200 ps edge, model bench; ~2.3 mV was the plan's estimate for an ideal step) and up to 8 strobes, strobe n sampling at tap n mod 4 against +d (trim c0 + 5) for
n mod 8 < 4, else at tap 3 - n mod 4 against -d (trim c0 - 6). The park is one code below the
lowest code that trips, retested for 16 strobes. Then the ramp-height search (a binary search over
rh[4:1], three quiet bits at a height, the last two; a trip rejects the height) less a back-off of
RH_BACKOFF = 2 codes, 1.04 Np at tt and 0.47 to 0.74 Np at the other corners (ramp bench, C13;
doc/datasheet.md, Calibration; doc/gain_budget.md), and the bits: slot 0 quench, slots 1-2 Q-enhanced
at the park, slots 3-4 the ramp, the strobe on CLK5's falling edge in slot 4. Worst calibration
146 CLK5 cycles (ctrl_tb).

## Results

All figures are from run C13 below. The core (pair, frequency trim, DAC, detector) is its extracted
layout there (layout/wurx_core.tcl; Magic's extraction with the parallel fingers merged,
doc/layout.md); the LNA, the comparator and the bias stay schematic (xschem netlists with junction
areas and estimated wire loads), with the controller's RTL co-simulated where said. signoff's own
table calls these rows "met on the schematic", since three blocks have no layout; its notes name
them. Every bench tunes the tank to 2.44 GHz first (the trim code whose AC resonance at the park is
nearest 2.44 GHz, at each corner and sample). The benches feed iref from 20 uA with 1 MOhm to VDD,
about 21 uA at the pin: 20.74 to 21.14 uA over the corners, 20.95 uA at tt (operating point of the
receiver, extracted core; design runs D1, doc/datasheet.md). Status: met, or missed (listed in signoff/pending
with its reason).

| row | limit | figure | corner | view | run | status |
|---|---|---|---|---|---|---|
| f0_on_channel (project row) | <= half the run's own trim step | 0.488 of the step at worst (ss_hot sample 5: 0.947 MHz of 1.94 MHz); ftune 116 (tt), 26 to 27 (ss_hot), 38 (ss_cold), 224 (ff_cold) | all four, 6 samples each | extracted core | C13 | met |
| dac_headroom (project row) | >= 0.2 | 0.258 worst (ss_hot sample 5); tt 0.922, ss_cold 1.19, ff_cold 2.77 at worst | all four, 6 samples each | extracted core | C13 | met |
| park_decay | <= 0.95 | 0.327 worst (tt sample 6), all 24 samples | all four, 6 samples each | extracted core | C13 | met |
| park_grow | >= 1.05 | 1.41 worst (ff_cold sample 3), all 24 samples | all four, 6 samples each | extracted core | C13 | met |
| dac_span | 1 to 63 | threshold codes 7 (ff_cold) to 39 (ss_hot); nominal draw 19 (tt), 38 (ss_hot), 15 (ss_cold), 7 (ff_cold) | all four, 6 samples each | extracted core | C13 | met |
| rx_1011 | 0 errors | 0 at all four: 1011 at tt, ss_hot, ss_cold and ff_cold | all four | extracted core + RTL | C13 | met |
| rx_1011_tt | 0 errors | 0: 1011, loaded at 19, stepped to the park 18, rh 2 | tt | extracted core + RTL | C13 | met |
| power | <= 12 mW | 3.852 mW (mean over the four bits) | tt | extracted core | C13 | met |
| s11 | <= -8 dB | -11.03 dB worst (ss_hot); best corner -13.16 | all four | extracted core | C13 | met |
| park_trial_quiet (project row) | 0 | 0 at all four (held 18, 37, 14, 6) | all four, nominal draw | extracted core + RTL | C13 | met |
| park_trial_trips (project row) | 1 | 1 at all four (P + 1 = 19, 38, 15, 7) | all four, nominal draw | extracted core + RTL | C13 | met |
| ramp_memory (project row) | <= 0.1 | the quiet bit after a rest, a '0' and a '1' at a fixed height: spread 0.017 (tt), 0.022 (ss_hot), 0.008 (ss_cold), 0.001 (ff_cold) | all four | extracted core | C13 | met |
| search_cycles | <= 150 | 90 (tt), 115 (ss_hot), 115 (ss_cold), 110 (ff_cold): worst of 20 noise seeds from reset | all four | model | C13 | met |
| sensitivity | <= -72 dBm | -68.33 (tt), -78.60 (ss_hot), -71.68 (ff_cold); ss_cold reaches no 1e-3 up to -20 dBm (the '0' error at the kept ramp height, 5.8e-3, alone holds the BER above it); 10 000 bits a point | all four | model | C13 | missed |
| model_threshold | <= 1 LSB | 0 at all four: worst of 20 seeds, against the admittance threshold 19, 38, 15, 7 | all four | model | C13 | met |
| ctrl_bench | 0 failures | 0 (around the real-number model); worst calibration 146 cycles; the '0' error bound at each corner's nepers a code listed as misses | tt | RTL + model | C13 | met |
| ctrl_reset | 0 unknown outputs | 0 | tt | RTL + model | C13 | met |
| ctrl_slack_slow | >= 0 ns | 0.493 ns (hold; setup 1.979 ns), ss_n40C_1v60, 5% derate | - | routed (OpenROAD, sky130hd) | C13 | met |
| ctrl_slack_fast | >= 0 ns | 0.160 ns (hold; setup 3.949 ns), ff_n40C_1v95, 5% derate | - | routed (OpenROAD, sky130hd) | C13 | met |
| ctrl_route | 0 violations | 0 (detailed route DRC and antennas), 1 156 cells | - | routed (OpenROAD, sky130hd) | C13 | met |
| sensitivity_stretch | <= -78 dBm (stretch) | as sensitivity: met at ss_hot | all four | model | C13 | missed (stretch) |
| offchannel | >= 10 dB (stretch) | 12.00 dB (a tone at f0 + 20 MHz against f0) | tt | model | C13 | met (stretch) |

C13: `.ci/run` (that is, `make test`) on a clean clone of commit a24127f, with an empty HOME,
started 2026-12-22 22:35 UTC on this machine (8 cores, nothing else running): exit 0, 39 min 43 s of
wall time and 3.83 CPU-hours (13 624 s user, 162 s system), over the 30 minutes and 3 CPU-hours
aimed at (signoff/pending: ci_time). core.toml ended SIGNOFF PASS (its layout fault caught);
wurx.toml ended SIGNOFF OPEN: the sensitivity row is its one miss and is on the pending list, the LNA
match fault and the controller's fault caught, the model's LNA fault (lna_cascode_gate) listed,
since the sensitivity row already misses without it. The commits after a24127f change documents,
comments and ctrl_tb's nepers a code (C13's own), and add the Makefile target rec_pm2.
The model's figures come from parameters that the model bench simulates at the corner in the same
run (doc/datasheet.md has them all): its Gm_eff, noise, C, LSB, A1, kick, trip and d.

The frequency trim at each corner (C13, nominal draw; doc/datasheet.md, "Frequency trim", has the
step against the parked bandwidth and the bank's loss, from C11): ftune 116, 27, 38, 224 and f0 at the park
2.439, 2.439, 2.440, 2.440 GHz at tt, ss_hot, ss_cold, ff_cold; the threshold codes 19, 38, 15, 7,
the same over a trial's strobe period (the wake bench's thr_strobed_code), now that the sampler's
load twin keeps the tank's load through the strobe (C11: 18, 36, 15, 7).

Also from C13, with no row: the wake bench's ramp-height stand-in loaded rh 2 (tt), 8 (ss_hot), 22
(ss_cold), 14 (ff_cold), each its kept height less the controller's back-off of two codes;
power 3.85 (tt), 3.95 (ss_hot), 2.65 (ss_cold), 3.88 mW (ff_cold); the nepers a code of rh 0.519,
0.281, 0.235, 0.372 (ramp bench). Three changes made 1011 at every corner (doc/failures.md): the
sampler's load twin (the retest at the park no longer trips at tt), the driven ramp start (the
'0' after a '1' no longer regenerates more than a first bit at the slow corners), and the trim's
bleeds (after the controller sets ftune, the tank at the first code past the threshold grows, so
the retest one up trips at ss_cold and ff_cold).

The drawn core (signoff/core.toml, C13): 38 138 um^2; 2 290 fF of extracted wiring capacitance
(wurx_core.wiring_fF of the core.toml run on c999200, the same layout; doc/layout.md), the tank
nodes within 0.2 fF of each other. What the extraction moved
against the schematic: doc/layout.md.

The bit path (detect bench, design runs on the schematic before the drawing): trip 41.6 mV a node at tt, 44.7 ss_hot, 35.8
ss_cold, 37.7 ff_cold, within 0.5 mV of that with the tank 30 mV below VDD. The sampler and the
ramp (design runs): d = 6.5 to 6.9 mV a node, trim step 1.15 to 1.19 mV a node, ramp step at most
0.98 Np and span at rh = 31 of 10 to 19 Np; A1 = 38 to 47 mV a node (doc/gain_budget.md). On the
extracted receiver the model bench (C13) measures d = 7.0 to 8.0 mV a node, A1 = 35.9 to 43.1 mV a
node and the bit path's trip at 32.6 to 41.1 mV a node (doc/datasheet.md).
Crossings of supply, temperature and passives: doc/crossings.md.

## Commands

    make            # netlists from xschem into build/spice, the controller compiled for co-simulation
    make sim        # the whole receiver from reset at typical, on transistors, with the controller
                    # acting (trim, threshold search, retest, ramp-height search): prints the bits
    make sim_ss_hot # the same at slow-hot
    make rec        # the other recorded runs outside CI: three mismatch samples, bad inputs, supply
    make rec_ftune  # the datasheet's factory trim of ftune, on the model: a 2.44 GHz tone, ftune
                    # swept, the middle of the codes that read 1011 kept
    make plots      # the datasheet's curves (doc/*.png) from their own design runs; doc/bits.png
                    # needs `make sim` first
    make test       # the project's own tests, then `signoff run` on each configuration in signoff/,
                    # then signoff/pending

`make test` is what CI runs (.ci/run, which also installs what it uses). `make sim`, `make
sim_ss_hot` and `make rec` are not part of CI: the from-reset runs are about 26 us of the receiver
(half an hour on one thread with the machine otherwise idle, up to three hours on a shared one), the
others 10 to 25 us each. Their outcomes are in
doc/recorded_runs.md. From reset (S2: extracted core + RTL, this cut, 2026-12-22 from 23:15 UTC,
28 and 33 min on one thread each; the schematic runs 2026-12-21, commit b8d785a):

| run | bits | park (admittance threshold) | rh | trim | search_cycles | power |
|---|---|---|---|---|---|---|
| make sim (tt), extracted core, S2 | 1011, 0 errors | 18 (19) | 4 | 15 | 93 | 3.859 mW |
| make sim_ss_hot, extracted core, S2 | 1011, 0 errors | 37 (38) | 10 | 14 | 108 | 3.956 mW |
| make sim (tt), schematic | 1011, 0 errors | 17 (18) | 7 | 14 | 98 | 3.827 mW |
| make sim_ss_hot, schematic | 1111, 1 error | 48 (50) | 13 | 14 | 93 | 4.517 mW |

A stored code two below the park (`make rec_pm2`, tt, extracted core, this cut): the two-sided
reload retested 16, 17, 18 and 19, held 18 (the park) after 57 cycles and read 1011.

CI time. C15, the last clean-clone run (commit cb1c8b6: C13's circuits and benches with the
documents of D1, cloned beside the project so that signoff compares the lock; 2026-12-23 from
13:53 UTC, 8 cores, nothing else running; exit 0), took 37 min 28 s of wall time and 3.58
CPU-hours (12 710 s user, 168 s system): the spec check 1 656 s, the faults 529 s; core.toml
SIGNOFF PASS, wurx.toml SIGNOFF OPEN on the same two items as C13; on 2 cores its CPU time alone
is about 107 minutes. C13, the run whose figures the tables give (commit a24127f, from 22:35 UTC, 8 cores, nothing else
running; exit 0), took 39 min 43 s of wall time and 3.83 CPU-hours (13 624 s user, 162 s system):
the spec check 1 768 s, the faults 550 s. It adds to C12 the ramp bench (four corners, two
ngspice starts side by side then one, about 4 to 5 CPU-minutes a corner) and longer fault runs.
Over the 30 minutes and the 3 CPU-hours (signoff/pending: ci_time); on 2 cores C13's CPU time
alone is about 115 minutes, at the edge of the 120. C14, on commit ba6547b (C13's circuits and
benches, ctrl_tb with C13's nepers a code, the documents), from 23:49 UTC: exit 0, the same
verdicts, 38 min 42 s and 3.57 CPU-hours (12 694 s user, 151 s system). C12 (commit 3c6517f, from 18:32 UTC; exit 0
with rx_1011_tt still on the open list) took 35 min 37 s and 3.20 CPU-hours (11 372 s user, 149 s
system); C11, on the same benches an hour before, 32 min 5 s and 2.95 CPU-hours (10 471 s user,
140 s system): runs differ by about 10 % on this machine. On 2 cores C12's CPU time alone was about 96
minutes. C10, an hour before
with the model's ramp deck on KLU, took 44 min 26 s and 3.64 CPU-hours; the clean-clone CI of
ae92a77 (the trim's benches without the solver options below) 44 min 39 s and 4.17 CPU-hours; C9
(before the trim) 38 min 21 s and 3.25 CPU-hours. In C11 the spec check took 1 521 s: the 24 park
samples first (the locked rows list park's first), then the four wake runs (about 20 us of the
receiver each over their steps, 20 to 27 CPU-minutes a corner in design runs), which set the wall
time; the faults then took 340 s (829 s in C10, where the model bench's ramp deck, a 1 ns step on
the ramp's current, took 6.5 CPU-minutes with KLU under the LNA's cascode fault against 64 s
without; the deck now keeps the default solver, and the model's characterisation, with and without the
fault, fell from 262 to 626 CPU-s a corner in C10 to 163 to 285 in C11). Since the trim the benches run the tank's search by
AC first (about 15 s a run) and the wake bench's ramp-height search in two rounds of three
side-by-side one-bit runs in place of four in a row (two more runs a corner, about 2.5 CPU-minutes,
for about 2.5 minutes less of wall time). The other transient decks run ngspice's KLU solver (about
20 % less CPU than the default solver, the same waveforms to four digits) with abstol at 100 pA
(12 % fewer Newton iterations, a received bit's amplitude the same to five digits; design runs).
Profile (ngspice rusage, tt, one received bit at the park with static logic, KLU, 1 us at a 37 ps
step limit, one thread; a design run): 27 341 time points, 90 386 iterations (3.3 a point), 64 s, of
which 46 s is device load: the receiver has 366 MOSFETs (187 in the extracted core with its fingers
merged), the sampler and the ramp taking most of the rest. A cheaper wake would change what its rows
judge, so it was not made.

## Sign-off

`signoff` (installed on the project's machines, not part of this repository) is the sign-off tool
that this project needs: it simulates every bench at the corners and mismatch samples of the locked
limits (signoff/wurx.limits.toml, an unchanged copy of the specification's lock) and holds each
figure to its row. The project writes no check of its own for what it checks. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. This cut ends OPEN.

## Files

xschem/ leaf schematics and symbols; spice/ the coil model, core and top; layout/wurx_core.tcl the
core's drawing (Magic; doc/layout.md); rtl/ the controller; model/ the real-number model; flow/ the
controller's OpenROAD flow script (ctrl_flow.tcl) with its configuration, SDC and timing;
benches/ the sign-off benches (s11.sp; park.tcl; wake.tcl, which also gives the trial rows; both with
rx_lib.tcl; model.tcl, the model's parameters and figures, with model_run.sv, the model's run
harness; core.sp, the drawn core's own row) and design aids (tank.sp, qdac.sp, limit.sp, sampler.sp,
detect.sp, run with `signoff sim` and a scratch configuration); tests/ the benches' own tests, the
model's known-answer tests, the flow's report readers' tests, the controller's self-checking bench
around the model, test inputs (tests/cases) and the planted faults (tests/faults: two in circuits,
one in the layout, one in the logic); signoff/ the configurations (wurx.toml, core.toml), the
locked limits and the pending list; doc/ the datasheet and its curves (doc/gen: their generators),
the gain budget, the design review table, the crossings, the recorded runs and the design failures.
