# wurx

A 2.4 GHz super-regenerative on-off-keying wake-up receiver for SKY130, from RF pin to data bit, for
short-range sensor-network radios. The tank rests just below oscillation (Q-enhanced) at a quench-DAC
code that the receiver finds itself at power-up, and a slope-controlled ramp drives it into
regeneration once per bit: a shaped quench. Supply 1.62 to 1.98 V, -40 to 85 C, 1 Mb/s.

This is a first cut: every analog block is on transistors (xschem schematics, not yet drawn) and the
controller is synthesisable SystemVerilog co-simulated in ngspice. The whole receiver runs from
reset at every corner and received 1011 without error at ss_cold, but not yet at tt, ss_hot or
ff_cold: the threshold search parks several codes above the threshold there (see Results). The real-number model, the controller's flow, the core's layout and three of the four
planted faults are not built yet; `signoff/pending` lists them with every unmet row.

## Block diagram

```
            bench: IREF 20 uA   CLK5 5 MHz   QCLK 1 MHz (bit-aligned, rising with CLK5)   VDD
                       |            |            |
 RF pin --Lg(9 nH, off-chip)--[pad+ESD]--[LNA]--out--> tp ===== tank ===== tn <--outd (idle twin)
 50 ohm                        Ls 2.5 nH  cascode      |  cross-coupled NMOS pair  |  coils 2 nH Q10 to VDD
                                                       |           tail            |  MIM 1.95 pF a node
                                                       |            |              |
                                                       |  [quench DAC: 6-bit code -> standing current;
                                                       |   slope current -> MIM ramp -> rh-scaled ramp sinks]
                                                       |            ^  code[5:0] rh[2:0] q_off ramp_en kick
                                                 [peak detector: differential NMOS followers + replica]
                                                        vpk, vref   ^ pk_rst
                                                 [StrongARM latch + SR latch, built-in trip level] <- cmp_clk
                                                            | cmp
                                                 [wurx_ctrl, SystemVerilog, CLK5] --> data, valid, cal_done, cal_err
```

| cell | kind | ports |
|---|---|---|
| wurx_lna | xschem/wurx_lna.sch | rfin ls out outd ib vdd vss |
| wurx_pair | xschem/wurx_pair.sch | tp tn tail kick vss |
| wurx_qdac | xschem/wurx_qdac.sch | code5..code0 rh2 rh1 rh0 q_off ramp_en tail ib vdd vss |
| wurx_pkdet | xschem/wurx_pkdet.sch | tp tn vpk vref pk_rst ib vdd vss |
| wurx_comp | xschem/wurx_comp.sch | inp inn clk out vdd vss |
| wurx_bias | xschem/wurx_bias.sch | iref ib_lna ib_dac ib_pk vdd vss |
| wurx_coil | spice/wurx_coil.spice | a b (params L, Q at 2.44 GHz, 27 C; loss in the kit's metal-5 resistor) |
| wurx_core | spice/wurx_core.spice | pair + qdac + pkdet |
| wurx_top | spice/wurx_top.spice | rfin code5..code0 rh2..rh0 q_off ramp_en kick pk_rst cmp_clk cmp iref vdd vss |
| wurx_ctrl | rtl/wurx_ctrl.sv | clk rst_n qclk cmp -> code[5:0] rh[2:0] q_off ramp_en kick pk_rst cmp_clk data valid cal_done cal_err |

Against the architecture's port list: the DAC, core, top and controller carry the ramp height
`rh[2:0]` that the controller's ramp-height search sets after the park (the gain budget needs it:
doc/gain_budget.md); the LNA has the port `ls` for its degeneration coil, which sits outside it;
wurx_bias has no `ib_cmp`, since the StrongARM comparator is clocked and takes no bias.

## Results

All figures are from the schematic (xschem netlists with junction areas and estimated wire loads;
nothing is drawn yet), made by the run R below. Status: met, missed (listed in signoff/pending with its
reason), or pending (its bench or part is not built).

| row | limit | figure | corner | view | run | status |
|---|---|---|---|---|---|---|
| park_decay | <= 0.95 | 0.403 worst (tt sample 6; others <= 0.142) | all four, 6 samples each | schematic | R | met |
| park_grow | >= 1.05 | 1.571 worst (ss_hot sample 5) | all four, 6 samples each | schematic | R | met |
| dac_span | 1 to 63 | threshold code 5 (ff_cold) to 47 (ss_hot) | all four, 6 samples each | schematic | R | met |
| rx_1011 | 0 errors | tt 3 (0000), ss_hot 1 (1111), ss_cold 0 (1011), ff_cold 3 (0000) | all four | schematic + RTL | R | missed |
| rx_1011_tt | 0 errors | 3 (read 0000; park code 23) | tt | schematic + RTL | R | missed |
| power | <= 12 mW | 4.09 mW (mean over the four bits) | tt | schematic | R | met |
| s11 | <= -8 dB | -11.07 dB worst (ss_hot); tt -13.18 | all four | schematic | R | met |
| search_cycles | <= 150 | model not built; wake: 110 (tt), 120 (ss_hot), 100 (ss_cold), 90 (ff_cold); ctrl_tb worst 140 | all four | model | - | pending |
| sensitivity | <= -72 dBm | model not built | all four | model | - | pending |
| model_threshold | <= 1 LSB | model not built | all four | model | - | pending |
| ctrl_bench | 0 failures | 0 (80 cases, around a behavioural stand-in of the receiver, not the model) | tt | RTL | R | met (see note) |
| ctrl_reset | 0 unknown outputs | 0 | tt | RTL | R | met |
| ctrl_slack_slow | >= 0 ns | flow not built | - | - | - | pending |
| ctrl_slack_fast | >= 0 ns | flow not built | - | - | - | pending |
| ctrl_route | 0 violations | flow not built | - | - | - | pending |
| sensitivity_stretch | <= -78 dBm (stretch) | model not built | all four | model | - | pending |
| offchannel | >= 10 dB (stretch) | model not built | tt | model | - | pending |

R: `make test` (the project's tests, then `signoff run signoff/wurx.toml`) started 2026-12-20 19:44
UTC in the working tree on this machine (8 cores), the same circuits and benches as submitted.
ctrl_bench's row names a bench around the real-number model; until the model exists, its bench runs
around tests/ctrl/rx_standin.sv, which signoff/pending records (ctrl_model_bench).

Also measured in that run, with no row: threshold codes by admittance (park bench, 6 samples): tt 16-18, ss_hot 44-47 (1.41 to 1.50 mA of
critical tail), ss_cold 16-17, ff_cold 5-6 (0.16 to 0.19 mA); resonance f0_ghz 2.429 (tt), 2.288
(ss_hot), 2.303 (ss_cold), 2.581 (ff_cold); LNA Gm_eff 19.4 to 27.7 mS (s11 bench); input-referred
noise 1.01 to 1.74 nV/sqrt(Hz) (wake bench, .noise); wake park codes 23 (tt), 55 (ss_hot), 22 (ss_cold), 9 (ff_cold), against
admittance thresholds of 17, 46, 17, 6; ramp height 0, 3, 0, 0; power 4.09 (tt), 4.74 (ss_hot), 2.94 (ss_cold),
4.00 mW (ff_cold); calibration done at 23.0, 25.0, 21.0 and 19.0 us (110, 120, 100 and 90 cycles).

Why rx_1011 is missed: the controller's search calls a code oscillating when the comparator trips
within 2 us of the kick, at ~100 mV of tank amplitude a node. Just above the threshold the pair's
limit cycle settles below that amplitude, so trials trip only several codes up: the controller
parks 6 codes above the admittance threshold at tt. Parked there the tank oscillates in every bit
and stays under the trip, so every bit reads 0. The park bench, which applies the search rule to
small-signal admittances, does not see this (signoff/pending: park_rule_vs_search). The trip level
must come down toward the kick while staying clear of the detector's and comparator's offsets
(second review C1): that is the next step.

## Commands

    make          # netlists from xschem into build/spice, the controller compiled for co-simulation
    make sim      # the whole receiver at typical, on transistors, with the controller: prints the bits
    make test     # the project's own tests, then `signoff run` on each configuration in signoff/,
                  # then signoff/pending

`make test` is what CI runs (.ci/run, which also installs what it uses). The run R took 73 minutes of wall time on 8 cores (signoff's spec check 4275 s); the wake bench
(four corners in parallel, about an hour each) is the long pole, far past the 30 minutes aimed at
(design review R5).

## Sign-off

`signoff` (installed on the project's machines, not part of this repository) is the sign-off tool
that this project needs: it simulates every bench at the corners and mismatch samples of the locked
limits (signoff/wurx.limits.toml, an unchanged copy of the specification's lock) and holds each
figure to its row. The project writes no check of its own for what it checks. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. This first cut ends OPEN.

## Files

xschem/ leaf schematics and symbols; spice/ the coil model, core and top; rtl/ the controller;
benches/ the sign-off benches (s11.sp, park.tcl, wake.tcl with rx_lib.tcl) and design aids (tank.sp,
qdac.sp, detect.sp, run with `signoff sim` and a scratch configuration); tests/ the benches' own
tests, the controller's self-checking bench and the planted fault; signoff/ the configuration, the
locked limits and the pending list; doc/ the gain budget, the design review table and the design
failures.
