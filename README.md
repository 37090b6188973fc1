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
RH_BACKOFF = 6 codes, at least 1.2 Np at 0.2 Np a code (doc/gain_budget.md), and the bits: slot 0 quench, slots 1-2 Q-enhanced
at the park, slots 3-4 the ramp, the strobe on CLK5's falling edge in slot 4. Worst calibration
146 CLK5 cycles (ctrl_tb).

## Results

All figures are from run C11 below. The core (pair, frequency trim, DAC, detector) is its extracted
layout there (layout/wurx_core.tcl; Magic's extraction with the parallel fingers merged,
doc/layout.md); the LNA, the comparator and the bias stay schematic (xschem netlists with junction
areas and estimated wire loads), with the controller's RTL co-simulated where said. signoff's own
table calls these rows "met on the schematic", since three blocks have no layout; its notes name
them. Every bench tunes the tank to 2.44 GHz first (the trim code whose AC resonance at the park is
nearest 2.44 GHz, at each corner and sample). Status: met, or missed (listed in signoff/pending
with its reason).

| row | limit | figure | corner | view | run | status |
|---|---|---|---|---|---|---|
| f0_on_channel (project row) | <= half the run's own trim step | 0.763 MHz worst (ss_cold sample 4), 0.34 of its 2.28 MHz step, all 24 samples (C11 judged this row against a fixed 1.2 MHz, half the widest step; it now judges f0_err_steps, the distance over the run's own step, at most 0.5: 0.34 at most in C11's logs); ftune 119 (tt), 30 (ss_hot), 41 (ss_cold), 228 (ff_cold) at every sample | all four, 6 samples each | extracted core | C11 | met |
| dac_headroom (project row) | >= 0.2 | 0.255 worst (ss_hot sample 4); tt 0.918, ss_cold 1.18, ff_cold 2.76 at worst | all four, 6 samples each | extracted core | C11 | met |
| park_decay | <= 0.95 | 0.704 worst (ss_hot sample 3), all 24 samples | all four, 6 samples each | extracted core | C11 | met |
| park_grow | >= 1.05 | 2.06 worst (ff_cold sample 1), all 24 samples | all four, 6 samples each | extracted core | C11 | met |
| dac_span | 1 to 63 | threshold codes 7 (ff_cold) to 39 (ss_hot); nominal draw 19 (tt), 38 (ss_hot), 15 (ss_cold), 7 (ff_cold) | all four, 6 samples each | extracted core | C11 | met |
| rx_1011 | 0 errors | tt 3 (0000), ss_hot 1 (1111), ss_cold 1 (1111), ff_cold 0 (1011) | all four | extracted core + RTL | C11 | missed |
| rx_1011_tt | 0 errors | 3: read 0000; loaded at 19, the retest at the park 18 tripped too and the controller held 17, one code below where the ramp height (4) was chosen | tt | extracted core + RTL | C11 | missed: fails CI (below) |
| power | <= 12 mW | 3.809 mW (mean over the four bits) | tt | extracted core | C11 | met |
| s11 | <= -8 dB | -11.03 dB worst (ss_hot); best corner -13.16 | all four | extracted core | C11 | met |
| park_trial_quiet (project row) | 0 | 0 at ss_cold and ff_cold; 1 at tt (held 17) and ss_hot (held 36) | all four, nominal draw | extracted core + RTL | C11 | missed |
| park_trial_trips (project row) | 1 | 1 at all four (P + 1 = 19, 38, 15, 7) | all four, nominal draw | extracted core + RTL | C11 | met |
| search_cycles | <= 150 | 105 (tt), 110 (ss_hot), 110 (ss_cold), 105 (ff_cold): worst of 20 noise seeds from reset | all four | model | C11 | met |
| sensitivity | <= -72 dBm | -72.55 (tt), -89.85 (ss_hot), -90.79 (ss_cold); ff_cold reaches no 1e-3 up to -20 dBm (the '0' error at the kept ramp height, 4.4e-2, alone holds the BER above it); 10 000 bits a point | all four | model | C11 | missed |
| model_threshold | <= 1 LSB | 0 at all four: worst of 20 seeds, against the admittance threshold 19, 38, 15, 7 | all four | model | C11 | met |
| ctrl_bench | 0 failures | 0 (around the real-number model); worst calibration 146 cycles | tt | RTL + model | C11 | met |
| ctrl_reset | 0 unknown outputs | 0 | tt | RTL + model | C11 | met |
| ctrl_slack_slow | >= 0 ns | 0.493 ns (hold; setup 1.722 ns), ss_n40C_1v60, 5% derate | - | routed (OpenROAD, sky130hd) | C11 | met |
| ctrl_slack_fast | >= 0 ns | 0.167 ns (hold; setup 3.882 ns), ff_n40C_1v95, 5% derate | - | routed (OpenROAD, sky130hd) | C11 | met |
| ctrl_route | 0 violations | 0 (detailed route DRC and antennas), 1 144 cells | - | routed (OpenROAD, sky130hd) | C11 | met |
| sensitivity_stretch | <= -78 dBm (stretch) | as sensitivity: met at ss_hot and ss_cold | all four | model | C11 | missed (stretch) |
| offchannel | >= 10 dB (stretch) | 16.22 dB (a tone at f0 + 20 MHz against f0) | tt | model | C11 | met (stretch) |

C11: `.ci/run` (that is, `make test`) on a clean clone of commit c2983b9, with an empty HOME,
started 2026-12-22 17:43 UTC on this machine (8 cores, nothing else running): exit 0, 32 min 5 s of
wall time and 2.95 CPU-hours (10 471 s user, 140 s system). core.toml ended SIGNOFF PASS (its layout
fault caught); wurx.toml ended SIGNOFF OPEN: every miss is on the pending list, the LNA match fault
and the controller's fault caught, the model's LNA fault (lna_cascode_gate) listed, since the
sensitivity row already misses at ff_cold without it. C10, the same circuits and benches but for the
model bench's ramp deck (KLU then), from commit 1494685 at 16:43 UTC, gave the same figures in every
row but the model's sensitivity (within 0.1 dB) and '0' error. The commits after c2983b9 change
documents only, apart from the wake bench's strobe deck (rewritten on tune_ac, the same output), the row f0_on_channel, now judged against each run's own step, and
rx_1011_tt, now off the open list: it was met in C7 to C9 (with the tank at 2.358 GHz and the tone
moved there), and the specification has a row once met fail CI when missed, so CI on this cut ends
SIGNOFF FAIL on that row until the receiver reads 1011 at tt on the channel (the margins in the bit
decision and the sampler's load; signoff/pending, rx_1011_tt).
The model's figures come from parameters that the model bench simulates at the corner in the same
run (doc/datasheet.md has them all): its Gm_eff, noise, C, LSB, A1, kick, trip and d.

The frequency trim at each corner (C11, nominal draw; doc/datasheet.md, "Frequency trim", has the
step against the parked bandwidth and the bank's loss): ftune 119, 30, 41, 228 and f0 at the park
2.4398, 2.4399, 2.4405, 2.4396 GHz at tt, ss_hot, ss_cold, ff_cold; the threshold codes 19, 38, 15, 7,
and over a trial's strobe period (the wake bench's thr_strobed_code) 18, 36, 15, 7. The tank with its
coils alone (core.toml's core bench) reaches its threshold at code 17 (tt), 34 (ss_hot), 13
(ss_cold), 7 (ff_cold) with its own trim code.

Also from C11, with no row: the wake bench's ramp-height stand-in loaded rh 4 (tt), 12 (ss_hot), 24
(ss_cold), 16 (ff_cold); cal_cycles 34 (tt), 32 (ss_hot), 23 (ss_cold), 24 (ff_cold) from reset
release to cal_done after the load; power 3.81 (tt), 3.94 (ss_hot), 2.68 (ss_cold), 3.89 mW
(ff_cold); resonance as the transient sees it 2.378 GHz at every corner (the 37 ps trapezoidal step
rings an LC about 2.5 % low, so the transient's tone goes there). At tt the receiver misses since the
tank is on the channel: with cal high the sampler's track-and-hold loads the tank only in one half of
each strobe period, so the retest at the park trips (doc/failures.md, "Frequency trim and the
benches on the channel"). The misses at ss_hot and ss_cold read the '0' of 1011 as 1: the ramp's
start level has memory, so bits after the first regenerate more than the first bit that the ramp
runs judge.

The drawn core (signoff/core.toml, C11): 38 138 um^2, 2 223 fF of extracted wiring capacitance
(wurx_core.wiring_fF), the tank nodes within 0.2 fF of each other. What the extraction moved
against the schematic: doc/layout.md.

The bit path (detect bench, design runs on the schematic before the drawing): trip 41.6 mV a node at tt, 44.7 ss_hot, 35.8
ss_cold, 37.7 ff_cold, within 0.5 mV of that with the tank 30 mV below VDD. The sampler and the
ramp (design runs): d = 6.5 to 6.9 mV a node, trim step 1.15 to 1.19 mV a node, ramp step at most
0.98 Np and span at rh = 31 of 10 to 19 Np; A1 = 38 to 47 mV a node (doc/gain_budget.md). On the
extracted receiver the model bench (C11) measures d = 6.8 to 8.8 mV a node, A1 = 34.9 to 43.0 mV a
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
doc/recorded_runs.md. From reset (S1: extracted core + RTL, 2026-12-22, 33 min on one thread; the
others schematic + RTL, 2026-12-21, commit b8d785a):

| run | bits | park (admittance threshold) | rh | trim | search_cycles | power |
|---|---|---|---|---|---|---|
| make sim (tt), extracted core, S1 | 1011, 0 errors | 18 (19) | 6 | 14 | 103 | 3.878 mW |
| make sim (tt), schematic | 1011, 0 errors | 17 (18) | 7 | 14 | 98 | 3.827 mW |
| make sim_ss_hot, schematic | 1111, 1 error | 48 (50) | 13 | 14 | 93 | 4.517 mW |

CI time. C12, the last clean-clone run (commit 3c6517f, from 18:32 UTC, 8 cores, nothing else
running; exit 0 with rx_1011_tt still on the open list, the same verdicts as C11 and f0_on_channel
met at 0.335 of a step at worst), took 35 min 37 s of wall time and 3.20 CPU-hours (11 372 s user,
149 s system). C11, on the same benches an hour before, took 32 min 5 s and 2.95 CPU-hours (10 471 s
user, 140 s system): runs differ by about 10 % on this machine. Both are over the 30 minutes, and C12
is over the 3 CPU-hours (signoff/pending: ci_time); on 2 cores C12's CPU time alone is about 96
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
