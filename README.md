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
                                                            ^ load, code_in[5:0] (a stored park code)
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
| wurx_ctrl | rtl/wurx_ctrl.sv | clk rst_n qclk cmp load code_in[5:0] -> code[5:0] rh[4:0] trim[4:0] ph[1:0] cal q_off ramp_en kick pk_rst cmp_clk data valid cal_done cal_err |

Against the architecture's port list: the DAC, core, top and controller carry the ramp height
`rh[4:0]` (doc/gain_budget.md); the LNA has the port `ls` for its degeneration coil, which sits
outside it; wurx_bias has no `ib_cmp`, since both StrongARM latches are clocked and take no bias;
wurx_comp's sampler inputs are `sp sn` (the tank nodes). The controller's load port carries the
park code alone: after a load the controller still searches the trim (the sampler's offset is
taken out at every start), retests the loaded code (a trip steps it down once and retests; a
second trip falls back to the whole calibration) and searches the ramp height on quiet bits, since
the kept height's '0' error depends on the noise at the time; it then receives.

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
