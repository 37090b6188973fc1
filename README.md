# wurx

A 2.4 GHz super-regenerative on-off-keying wake-up receiver for SKY130, from RF pin to data bit, for
short-range sensor-network radios. The tank rests just below oscillation (Q-enhanced) at a quench-DAC
code that the receiver finds itself at power-up, and a slope-controlled ramp drives it into
regeneration once per bit: a shaped quench. Supply 1.62 to 1.98 V, -40 to 85 C, 1 Mb/s.

Every analog block is on transistors (xschem schematics, not yet drawn) and the controller is
synthesisable SystemVerilog co-simulated in ngspice. The threshold search judges the tank itself:
the comparator has a second input, a track-and-hold on the tank nodes with an offset trim that
the controller searches at every start, so a trial trips at 6 to 7 mV a node. The real-number
model, the controller's flow, the core's layout and three of the four planted faults are not built
yet; `signoff/pending` lists them with every unmet row.

## Block diagram

```
            bench: IREF 20 uA   CLK5 5 MHz   QCLK 1 MHz (bit-aligned, rising with CLK5)   VDD
                       |            |            |
 RF pin --Lg(9 nH, off-chip)--[pad+ESD]--[LNA]--out--> tp ===== tank ===== tn <--outd (idle twin)
 50 ohm                        Ls 2.5 nH  cascode      |  cross-coupled NMOS pair  |  coils 2 nH Q10 to VDD
                                                       |           tail            |  MIM 1.95 pF a node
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
                                                            ^ load, code_in[5:0], trim_in[4:0], rh_in[4:0] (a stored calibration)
```

| cell | kind | ports |
|---|---|---|
| wurx_lna | xschem/wurx_lna.sch | rfin ls out outd ib vdd vss |
| wurx_pair | xschem/wurx_pair.sch | tp tn tail kick vss |
| wurx_qdac | xschem/wurx_qdac.sch | code5..code0 rh4..rh0 q_off ramp_en tail ib vdd vss |
| wurx_pkdet | xschem/wurx_pkdet.sch | tp tn vpk vref pk_rst ib vdd vss |
| wurx_comp | xschem/wurx_comp.sch | inp inn clk out sp sn cal ph1 ph0 trim4..trim0 vdd vss |
| wurx_bias | xschem/wurx_bias.sch | iref ib_lna ib_dac ib_pk vdd vss |
| wurx_coil | spice/wurx_coil.spice | a b (params L, Q at 2.44 GHz, 27 C; loss in the kit's metal-5 resistor) |
| wurx_core | spice/wurx_core.spice | pair + qdac + pkdet |
| wurx_top | spice/wurx_top.spice | rfin code5..code0 rh4..rh0 q_off ramp_en kick pk_rst cmp_clk cal ph1 ph0 trim4..trim0 cmp iref vdd vss |
| wurx_ctrl | rtl/wurx_ctrl.sv | clk rst_n qclk cmp load code_in[5:0] trim_in[4:0] rh_in[4:0] -> code[5:0] rh[4:0] trim[4:0] ph[1:0] cal q_off ramp_en kick pk_rst cmp_clk data valid cal_done cal_err |

Against the architecture's port list: the DAC, core, top and controller carry the ramp height
`rh[4:0]` (doc/gain_budget.md); the LNA has the port `ls` for its degeneration coil, which sits
outside it; wurx_bias has no `ib_cmp`, since both StrongARM latches are clocked and take no bias;
wurx_comp's sampler inputs are `sp sn` (the tank nodes). The controller's load port restores a
stored calibration, as after a sleep: the park code, the sampler's flip code (trim_in) and the
ramp height. It skips the trim and ramp-height searches, retests the loaded code for 16 strobes (a
trip steps it down one code and retests, up to three codes below the loaded one; a trip at the
third step or at code 0, or a stored trim that leaves the detection levels out of range, falls back
to the whole calibration from the trim search) and receives: 20 CLK5 cycles from release to
cal_done when the stored code holds, 17 more a step (ctrl_tb: load_cycles 20, load_step_cycles 71).

## Calibration and the per-bit sequence

At reset release the controller searches the trim with the tank quenched (5 strobes), then the
DAC code: seven binary trials over 65 outcomes, each one quench cycle, a step on `kick` (~2.3 mV in
the tank) and up to 8 strobes, strobe n sampling at tap n mod 4 against +d (trim c0 + 5) for
n mod 8 < 4, else at tap 3 - n mod 4 against -d (trim c0 - 6). The park is one code below the
lowest code that trips, retested for 16 strobes. Then the ramp-height search (five bits, extra quiet
bits at the last heights, one step of back-off) and the bits: slot 0 quench, slots 1-2 Q-enhanced
at the park, slots 3-4 the ramp, the strobe on CLK5's falling edge in slot 4. Worst calibration
146 CLK5 cycles (ctrl_tb).

## Results

All figures are from the schematic (xschem netlists with junction areas and estimated wire loads;
nothing is drawn yet), made by the runs S below. Status: met, missed (listed in signoff/pending
with its reason), or pending (its bench or part is not built).

| row | limit | figure | corner | view | run | status |
|---|---|---|---|---|---|---|
| park_decay | <= 0.95 | 0.0157 worst (ss_hot sample 3) | all four, 6 samples each | schematic | S | met |
| park_grow | >= 1.05 | 0.686 at ss_hot sample 5 (G_net -4.7 uS by AC); all others >= 1.63 | all four, 6 samples each | schematic | S | missed |
| dac_span | 1 to 63 | threshold code 6 (ff_cold) to 51 (ss_hot) | all four, 6 samples each | schematic | S | met |
| rx_1011 | 0 errors | tt 3 (read 0000, park 17, rh 27); ss_hot, ss_cold, ff_cold not finished when this cut was submitted (over 97 CPU-minutes each) | all four | schematic + RTL | S | missed |
| rx_1011_tt | 0 errors | 3 (read 0000; park 17 against an admittance threshold of 18, rh 27, trim 15, 63 cycles from reset release to cal_done) | tt | schematic + RTL | S | missed |
| power | <= 12 mW | 3.913 mW (mean over the four bits) | tt | schematic | S | met |
| s11 | <= -8 dB | -11.07 dB worst (ss_hot); tt -13.18 | all four | schematic | S | met |
| park_trial_quiet (project row) | 0 | 0 at tt, ss_cold, ff_cold; 1 at ss_hot (the retest at 49 tripped after the one at 50) | all four, nominal draw | schematic + RTL | S | missed |
| park_trial_trips (project row) | 1 | 1 at all four (P + 1 = 18, 50, 18, 6) | all four, nominal draw | schematic + RTL | S | met |
| search_cycles | <= 150 | model not built; ctrl_tb worst 146 (trim search included) | all four | model | - | pending |
| sensitivity | <= -72 dBm | model not built | all four | model | - | pending |
| model_threshold | <= 1 LSB | model not built | all four | model | - | pending |
| ctrl_bench | 0 failures | 0 (around a behavioural stand-in of the receiver, not the model) | tt | RTL | S | met (see note) |
| ctrl_reset | 0 unknown outputs | 0 | tt | RTL | S | met |
| ctrl_slack_slow | >= 0 ns | flow not built | - | - | - | pending |
| ctrl_slack_fast | >= 0 ns | flow not built | - | - | - | pending |
| ctrl_route | 0 violations | flow not built | - | - | - | pending |
| sensitivity_stretch | <= -78 dBm (stretch) | model not built | all four | model | - | pending |
| offchannel | >= 10 dB (stretch) | model not built | tt | model | - | pending |

S: `signoff sim signoff/wurx.toml BENCH` for every bench of signoff/wurx.toml (wake and trial at
the four corners, park at the four corners with six samples each, s11, ctrl_tb), started
2026-12-21 02:49 to 03:44 UTC in the working tree on this machine (8 cores shared by all of them),
the same circuits and benches as submitted; run folders /work/runs/final on that machine, not kept.
A whole `signoff run` in a clean clone was started once and stopped after two minutes (see CI
time). ctrl_bench's row names a bench around the real-number model; until the model exists, its
bench runs around tests/ctrl/rx_standin.sv (signoff/pending: ctrl_model_bench).

Also measured in S, with no row: threshold codes by admittance, nominal (six samples): tt 18
(18-19), ss_hot 50 (49-51), ss_cold 18 (17-18), ff_cold 6 (6); one LSB of G_net at the
threshold 127 uS (tt), 46 uS (ss_hot), 128 uS (ss_cold), 266 uS (ff_cold); resonance f0_ghz 2.404
(tt), 2.265 (ss_hot), 2.281 (ss_cold), 2.553 (ff_cold), lower than the first cut's by the
sampler's 42 to 47 fF a node; LNA Gm_eff 19.4 to 27.7 mS (s11 bench). Wake at tt: input-referred noise 1.33 nV/sqrt(Hz) (.noise), f0_tran 2.3485 GHz.

Why rx_1011 is missed at tt (attempt 2 of 3): the search now parks where the admittance puts
the park (17 against 18), but the ramp-height search kept rh = 27 and no '1' at -65 dBm reached
the bit path's ~100 mV trip: every bit read 0. Not yet analysed (the run ended as this cut was
submitted); the ramp at the kept height, the tone against the transient's resonance and the bit
path's trip are the places to look.

The sampler and the ramp (design runs of their benches, schematic): d = 6.5 to 6.9 mV a node at
the four corners, trim step 1.15 to 1.19 mV a node, tap step 33 to 98 ps; ramp step at most 0.98 Np
and span at rh = 31 of 10 to 19 Np; A1 = 38 to 47 mV a node (doc/gain_budget.md). Crossings of
supply, temperature and passives: doc/crossings.md.

## Commands

    make            # netlists from xschem into build/spice, the controller compiled for co-simulation
    make sim        # the whole receiver from reset at typical, on transistors, with the controller
                    # acting (trim, threshold search, retest, ramp-height search): prints the bits
    make sim_ss_hot # the same at slow-hot
    make test       # the project's own tests, then `signoff run` on each configuration in signoff/,
                    # then signoff/pending

`make test` is what CI runs (.ci/run, which also installs what it uses). `make sim` and
`make sim_ss_hot` run about 40 us of the receiver each (two hours on one thread) and are not part
of CI; they have not been run on this cut (signoff/pending: recorded_runs).

CI time. No clean-clone run of `.ci/run` has completed on this cut: one was started at 02:47 UTC and
stopped after two minutes, to give the cores to the runs S. From S: a trial run takes 20 to 45
minutes, a park sample about 5, and a wake run (about 22 us of the receiver from a stored park
code) over 90 minutes (tt: about 100 minutes; the other three had not finished after 97 CPU-minutes), on one thread each with eight sharing the machine; about 800 CPU-minutes in
all, so CI takes well over an hour on 8 cores, against the 30 minutes aimed at (signoff/pending:
ci_time). Profile (ngspice rusage, tt, the receiver held static, 400 ns at a 37 ps step limit):
10 858 time points, 22 900 iterations (2.1 a point), 4.3 ms a point of which 3.2 ms is device
load: the receiver has about 330 MOSFETs, against about 130 in the first cut, the sampler and the
ramp taking most of the rest.

## Sign-off

`signoff` (installed on the project's machines, not part of this repository) is the sign-off tool
that this project needs: it simulates every bench at the corners and mismatch samples of the locked
limits (signoff/wurx.limits.toml, an unchanged copy of the specification's lock) and holds each
figure to its row. The project writes no check of its own for what it checks. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. This cut ends OPEN.

## Files

xschem/ leaf schematics and symbols; spice/ the coil model, core and top; rtl/ the controller;
benches/ the sign-off benches (s11.sp; park.tcl, which is also the trial bench; wake.tcl; both with
rx_lib.tcl) and design aids (tank.sp, qdac.sp, limit.sp, sampler.sp, detect.sp, run with
`signoff sim` and a scratch configuration); tests/ the benches' own tests, the controller's
self-checking bench and the planted fault; signoff/ the configuration, the locked limits and the
pending list; doc/ the gain budget, the design review table, the crossings, the datasheet and the
design failures.
