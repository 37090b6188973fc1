# wurx datasheet

2.4 GHz super-regenerative on-off-keying wake-up receiver, SKY130, RF pin to data bit, 1 Mb/s.
Supply 1.62 to 1.98 V, -40 to 85 C. The receiver finds its own quench bias at power-up: a
controller searches the quench DAC's code for the oscillator's threshold, parks one code below it
and searches the height of a shaped ramp that drives the tank into regeneration once a bit.

Every figure names its view and the run that made it:
- **extracted**: the drawn core (pair, tank capacitors, frequency trim, quench DAC with its ramp,
  peak detector) as Magic extracted it, with the LNA, the comparator and the bias as schematics;
- **schematic**: xschem netlists with junction areas and estimated wire loads;
- **model**: the real-number model (model/wurx_model.sv) with the controller's RTL, its parameters
  simulated on the extracted receiver at the same corner in the same run; its noise is an estimate
  from .noise (ngspice has no periodic noise analysis and its devices are silent in transient).

Runs: **C13** is the clean-clone CI run of commit a24127f (`.ci/run`, that is `make test`, on
2026-12-22 from 22:35 UTC, 8 cores), with the sampler's load twin, the driven ramp start, the
kick's driver and the trim's bleeds; **C11** is the one of commit c2983b9 (from 17:43 UTC), with the
tank trimmed to 2.44 GHz before those; **C7** is the one of commit
b374ca5 (2026-12-22 from 03:32 UTC), before the trim, kept where a figure was not run again;
**S2** is `make sim` on
2026-12-22 from 23:15 UTC at commit 2074d43's circuits, C13's (the receiver from reset at tt,
extracted core, doc/recorded_runs.md); **P1** is the curves' own
design runs on 2026-12-22 (`signoff sim` of the s11 bench at the four corners, of the park bench with
`plot` at tt and of the model bench with `ber` at the four corners, as the targets of `make plots`
run them; the circuits are C7's); **D1** is design runs on 2026-12-23 of this cut's circuits (C13's;
extracted core): the operating point of the receiver held static at each corner's park and ftune of
C13, fed by the benches' bias source and by exactly 20 uA, and the wake bench's last step at tt
from C13's stored calibration (loaded at 19, trim 15, rh 2, ftune 116), fed by either.

## Pins (wurx_top)

| pin | dir | function |
|---|---|---|
| rfin | in | RF pin, 50 ohm; the off-chip gate coil Lg (9 nH, Q 30) is part of the match |
| code5..code0 | in | quench DAC code, 32 uA a step (from the controller) |
| rh4..rh0 | in | ramp height, 0 to 31 (from the controller) |
| ftune7..ftune0 | in | the tank's frequency trim, 0 (highest frequency) to 255, about 1.6 to 2.2 MHz a code at 2.44 GHz (from the controller, which holds ftune_in) |
| q_off | in | 1: the DAC's current steered away from the tail (quench) |
| ramp_en | in | 1: the ramp runs; 0: the ramp is held at its start level |
| kick | in | step that seeds the tank at each search trial, through the core's own driver (0.94 to 1.11 mV a node, model bench, C13) |
| pk_rst | in | peak detector reset |
| cmp_clk | in | comparator strobe (rising edge decides) |
| cal | in | 1: the strobe judges the track-and-hold on the tank (search); 0: the peak detector (bits) |
| ph1, ph0 | in | sampling tap of the track-and-hold, four taps about 1/8 RF period apart |
| trim4..trim0 | in | the track-and-hold's offset trim |
| cmp | out | comparator decision, held between strobes |
| iref | in | 20 uA bias reference, sunk by the receiver (the benches feed it about 21 uA: Over corners) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Pins (wurx_ctrl, the controller)

| pin | dir | function |
|---|---|---|
| clk | in | CLK5, 5 MHz |
| rst_n | in | asynchronous reset, active low; released through a two-register synchroniser |
| qclk | in | 1 MHz, rising with CLK5's rising edge at each bit edge |
| cmp | in | from wurx_top |
| load | in | sampled at reset release: 1 restores a stored calibration instead of searching |
| code_in[5:0], trim_in[4:0], rh_in[4:0] | in | the stored calibration: park code, the sampler's flip code, ramp height |
| ftune_in[7:0] | in | the tank's frequency trim, a factory trim (see Frequency trim); taken at every reset release, load high or low |
| code, rh, trim, ftune, ph, cal, q_off, ramp_en, kick, pk_rst, cmp_clk | out | to wurx_top (ftune is 0 while reset is low) |
| data | out | the received bit, updated at each bit edge |
| valid | out | high for one CLK5 cycle with each received bit |
| cal_done | out | calibration finished (with or without cal_err) |
| cal_err | out | the trim or the threshold out of range: the DAC parked at code 0, no bits |

The controller is synthesisable SystemVerilog; through the kit's stock OpenROAD flow (sky130hd,
`flow/ctrl_flow.tcl`) it is 1 144 cells, routed with no violation (C11).

## Timing of a bit (five CLK5 cycles from QCLK's rising edge)

```
CLK5     _|‾|_|‾|_|‾|_|‾|_|‾|_|‾
QCLK     _|‾‾‾‾‾‾‾‾‾‾|__________|‾
slot       0    1    2    3    4    0
q_off    ‾‾‾‾‾|_________________|‾‾   quench in slot 0
pk_rst   ‾‾‾‾‾|_________________|‾‾
ramp_en  ___________________|‾‾‾‾‾‾|__   ramp in slots 3-4
cmp_clk  _______________________|‾|__   strobe: CLK5's falling edge in slot 4 to the next rising edge
data/valid                            ^ bit read at the bit edge, valid for one cycle
```

Slot 0 quenches the tank and resets the detector; in slots 1 and 2 the tank rests just below
oscillation at the parked code (Q-enhanced: the input tone builds up, the selectivity is set
here); in slots 3 and 4 the ramp adds current and the tank regenerates; the comparator strobes
100 ns before the next quench, so that strobe and reset never share an edge. The bit sent in
slot k of QCLK's period is on `data` from the next bit edge on.

## Frequency trim

The tank carries an 8-bit binary bank of MIM capacitors (wurx_ftune), switched across tp and tn by
NMOS: ftune = 0 is the highest resonance, 255 the lowest. The fixed capacitors put the
high-capacitance corner (ss, 85 C) above 2.44 GHz with the bank off, and the full bank brings the
low-capacitance corner (ff, -40 C) below it, with about 30 codes to spare at each end. ftune is a
factory trim: the controller takes ftune_in at every reset release and holds it; it does not search
it. A frequency calibration against CLK5 (2440 MHz = 488 x 5 MHz) and tuning to other channels are
later work.

Finding ftune on a chip with nothing but its pins:
1. Apply a 2.44 GHz tone at -65 dBm to the RF pin, sending 1011 at 1 Mb/s (OOK, aligned to QCLK).
2. For each ftune_in in a window of codes (start from the typical 120 and widen by 24 either way):
   reset with the RF pin quiet (load low), wait for cal_done, then read the bits.
3. The codes that read every bit right form one run; store the middle of it as ftune_in, with the
   rest of the calibration.

On the model at tt (`make rec_ftune`, the typical parameter file tests/cases/model_params_tt.txt,
its resonance put at 2.44 GHz at code 150): the window 126 to 174 reads 1011 four times at codes
147 to 153 and the procedure keeps 150, the code that the file tunes to the channel; a code off that
run misses the '1's. The run of good codes is about +-4 MHz wide on the model; a run of transistor
receptions is about 25 minutes a code, so the procedure is shown on the model.

Per corner (extracted core, whole receiver, AC at the park; model bench, design runs of
2026-12-22 at each corner's nominal draw on the circuits of commit f468aed, those of run C11, before
the sampler's load twin, the driven ramp start, the kick's driver and the trim's bleeds: ftune, f0,
threshold, step, one LSB of G_net and C; the bank alone for its loss, schematic leaf). On this cut's
circuits C13 tunes to ftune 116, 27, 38 and 224 (the table over corners below); this table's codes
are 3 to 4 higher, and it was not run again:

| corner | ftune | f0 at the park (GHz) | threshold code | step at 2.44 GHz (MHz) | parked bandwidth, one LSB / 2 pi C (MHz) | loss of a tone half a step off (dB) | bank's loss (uS a node): all / off junctions only |
|---|---|---|---|---|---|---|---|
| tt | 119 | 2.4398 | 19 | 1.65 | 9.7 | 0.12 | 174 / 12 |
| ss_hot | 30 | 2.4399 | 38 | 2.18 | 5.2 | 0.71 | 95 / 16 |
| ss_cold | 41 | 2.4405 | 15 | 2.28 | 11.1 | 0.18 | 91 / 15 |
| ff_cold | 228 | 2.4396 | 7 | 1.32 | 19.4 | 0.02 | 170 / 8 |

The loss half a step off is 10 log10(1 + (step / bandwidth)^2), the worst case of a tank parked a
whole LSB below its threshold; a tank parked closer to it has a narrower bandwidth and loses more.
The table over corners (below) gives ftune, the distance of the resonance from 2.44 GHz and the
step at all four corners from the CI run.

Temperature. At tt with ftune fixed at 120 (AC at the park, design runs on the extracted core, the
park following the threshold): f0 = 2.4449 GHz at -40 C, 2.4388 at 27 C and 2.4320 at 85 C, a drift
of about -0.10 MHz a degree (-0.09 below 27 C, -0.12 above). Half a step (0.8 MHz at tt) is about
7 C, so the trim that puts the tank on 2.44 GHz at one temperature holds it within half a step over
about 7 C either way: find ftune again (or step it one code down for each 16 C of warming) after a
change of 7 C. The threshold's rule below (calibrate from reset after 4 C) is the tighter of the two.

## Calibration

From reset (load low), in CLK5 cycles from reset release (ctrl_tb, RTL, C7):
1. Synchroniser, 2 cycles.
2. The sampler's trim search with the tank quenched, 5 strobes: the flip code c0.
3. The threshold search: seven binary trials over the 64 codes and "none", each one quench cycle,
   a step on `kick`, and up to 8 strobes that sample the tank through four taps, at +d (trim
   c0 + 5) and -d (trim c0 - 6). A trial trips when the tank grows past d (7.0 to 8.0 mV a node,
   model bench, C13). The park is one code below the lowest code that trips.
4. The retest of the park, 16 strobes: a trip steps it one code down.
5. The ramp-height search on quiet bits: a binary search over rh[4:1], three quiet bits at a height
   (two at the last), then a back-off of RH_BACKOFF = 2 codes (1.04 Np at tt, 0.47 to 0.74 Np at
   the other corners: a code is 0.24 to 0.52 Np on transistors, ramp bench, C13; the 1.2 Np aimed
   at waits for the '1''s margin, doc/gain_budget.md).
6. cal_done; bits from the next bit edge. Worst case 146 cycles (ctrl_tb); the model with the
   controller takes 90 to 115 cycles at the four corners over 20 noise seeds (C13).

Code 0 tripping, no code tripping, or a trim search with no flip raises cal_err.

From a stored calibration (load high, code_in, trim_in and rh_in as a previous calibration left
them): the stored code is retested both ways, for 16 strobes each. It must stay quiet and the code
one up must trip. A trip at the stored code steps one code down and retests, up to three codes; a
quiet code one up becomes the code held and the next one up is retested, up to three codes. Past
three steps either way the controller falls back to the whole calibration by itself. ctrl_tb: 23
cycles when the stored code holds, at most 71 stepping down, 88 stepping up, 222 through the
fallback. The threshold moves about 0.26 codes a degree on the slow devices (extracted core: code
18 at -40 C to 51 at 85 C, wake bench's admittance threshold at the nominal draw, C7), so three
codes cover about 11 C either way; the stored ramp height belongs to the stored code, so after a
change of more than about 4 C (one code at the slow corner's rate) a calibration from reset gives
the ramp height that fits the code held. A stored ramp height holds only with the reference current
and temperature it was found at, since the load retests the code and not the height. With exactly
20 uA at the pin, the tt stored calibration of the table over corners (loaded at 19, held 18, trim
15, rh 2, ftune 116) reads 1011 as 0000: every '1' reads 0; fed by the benches' source, the same
calibration reads 1011 (D1, extracted core + RTL). Both runs held 18.

## Over corners

tt: 1.8 V, 27 C; ss_hot: 1.62 V, 85 C, slow devices, resistors and capacitors high; ss_cold:
1.62 V, -40 C, slow; ff_cold: 1.98 V, -40 C, fast, resistors and capacitors low.

All from run C13 (README; the benches' logs of `signoff run signoff/wurx.toml`; the table is written
by doc/gen/corners.tcl from that run's folder). The wake bench loads a stored calibration (the park
plus one, the trim and ramp height from its own runs) and runs the nominal draw; the park bench
draws six mismatch samples a corner. Every bench first tunes the tank to 2.44 GHz by AC.
The benches feed iref from 20 uA with 1 MOhm to VDD, about 21 uA at the pin: 20.95, 20.76, 20.74
and 21.14 uA at tt, ss_hot, ss_cold and ff_cold (D1, operating point of the receiver), so every
transistor figure here is taken 4 to 6 % above the stated reference.

| figure | tt | ss_hot | ss_cold | ff_cold | view | bench |
|---|---|---|---|---|---|---|
| tank resonance at the park, AC (GHz) | 2.439 | 2.439 | 2.440 | 2.440 | extracted | wake |
| frequency trim ftune, nominal draw / 6 mismatch samples | 116 / 116 | 27 / 26 to 27 | 38 / 38 | 224 / 224 | extracted | wake, park |
| resonance's distance from 2.44 GHz, worst of 6 samples (MHz; limit: half the run's own step) | 0.707 | 0.947 | 0.258 | 0.248 | extracted | park |
| trim step at 2.44 GHz, widest of 6 samples (MHz) | 1.58 | 2.01 | 1.97 | 1.77 | extracted | park |
| DAC headroom on tank loss, -G(63)/G(0), worst of 6 samples (limit >= 0.2) | 0.922 | 0.258 | 1.187 | 2.769 | extracted | park |
| admittance threshold code, nominal draw | 19 | 38 | 15 | 7 | extracted | wake |
| threshold code over a trial's strobe period (the controller's), nominal draw | 19 | 38 | 15 | 7 | extracted | wake |
| admittance threshold code, 6 mismatch samples | 18 to 19 | 37 to 39 | 15 to 16 | 7 | extracted | park |
| envelope ratio at the park, worst of 6 samples (limit <= 0.95) | 0.327 | 0.24 | 0.0394 | 1.69e-05 | extracted | park |
| envelope ratio one code up, worst of 6 samples (limit >= 1.05) | 5.69 | 4.95 | 55.8 | 1.41 | extracted | park |
| worst S11, 2.40-2.48 GHz (dB; limit <= -8) | -12.55 | -11.03 | -11.81 | -13.16 | schematic LNA, extracted core as load | s11 |
| LNA alone, ib fed by the s11 bench's source, not through wurx_bias (mA) | 1.489 | 1.377 | 1.314 | 1.635 | schematic | s11 |
| input-referred noise at f0 (nV/sqrt(Hz), .noise) | 1.34 | 1.80 | 1.18 | 1.00 | extracted | model |
| LNA Gm_eff into the tank (mS) | 22.8 | 18.6 | 21.5 | 27.7 | extracted | model |
| tank capacitance a node (pF) | 2.084 | 2.043 | 2.090 | 2.110 | extracted | model |
| one LSB of G_net at the threshold (uS a node) | 127.0 | 66.7 | 145.2 | 257.2 | extracted | model |
| A1, limit cycle one LSB past the threshold (mV a node) | 39.8 | 35.9 | 36.0 | 43.1 | extracted | model |
| search's detection level d (mV a node) | 7.42 | 7.98 | 7.02 | 8.00 | extracted (sampler schematic) | model |
| bit path's trip (mV a node) | 39.1 | 41.1 | 32.6 | 34.7 | extracted (comparator schematic) | model |
| search length, worst of 20 noise seeds (CLK5 cycles; limit <= 150) | 90 | 115 | 115 | 110 | model | model |
| model's threshold against the transistors' (LSB; limit <= 1) | 0 | 0 | 0 | 0 | model | model |
| share of 200 draws parked one code off | 0.020 | 0.020 | 0.035 | 0.075 | model | model |
| '0' error at the kept ramp height (10 000 quiet bits) | 0 | 0 | 0.0058 | 0 | model | model |
| sensitivity, BER 1e-3 at 1 Mb/s, tone at f0 (dBm; limit <= -72) | -68.33 | -78.6 | not reached by -20 | -71.68 | model | model |
| sensitivity to a 2.44 GHz tone (dBm) | -68.19 | -76.57 | not reached by -20 | -71.67 | model | model |
| quiet bit after a rest / a '0' / a '1' at a fixed height (mV a node) | 12.2 / 12.4 / 12.4 | 22.4 / 22.3 / 22.8 | 9.3 / 9.3 / 9.3 | 10.4 / 10.4 / 10.4 | extracted | ramp |
| their spread, max / min - 1 (limit <= 0.1) | 0.017 | 0.022 | 0.008 | 0.001 | extracted | ramp |
| regeneration a code of rh (Np) | 0.519 | 0.281 | 0.235 | 0.372 | extracted | ramp |
| 1011 at -65 dBm, from a stored calibration: bits read | 1011 | 1011 | 1011 | 1011 | extracted + RTL | wake |
| park code held / ramp height loaded | 18 / 2 | 37 / 8 | 14 / 22 | 6 / 14 | extracted + RTL | wake |
| mean supply power while receiving (mW; limit <= 12 at tt) | 3.85 | 3.95 | 2.65 | 3.88 | extracted + RTL | wake |

The LNA row is the LNA alone. In the whole receiver, its ib fed through wurx_bias from the benches'
source, the LNA draws 1.439, 1.258, 1.122 and 1.599 mA at tt, ss_hot, ss_cold and ff_cold, 2 to
15 % less (D1, operating point, schematic LNA); with exactly 20 uA at iref, 1.387, 1.230, 1.101
and 1.527 mA.

From a stored calibration one code stale the receiver reads 1011 at all four corners: the retest
of the code loaded trips within a trial's strobes, the retest of the park stays quiet, and the
ramp height loaded is the wake bench's stand-in search less the controller's back-off of two codes.
Three changes made it: the sampler's load twin (the tank keeps one load through a trial's strobe,
so the threshold over a strobe period equals the static one), the driven ramp start (a quiet bit
after a rest, a '0' and a '1' within 2.5 %, ramp bench), and the trim's bleeds (the tank grows at
the first code past the threshold after the controller sets ftune). The model's sensitivity
still misses where the '1', bound by the limit cycle, only just clears the trip at the height
kept (signoff/pending: sensitivity, one_margin).

The controller (ctrl_flow, C13): worst slack 0.493 ns at the slow corner (ss_n40C_1v60, hold; setup
1.979 ns) and 0.160 ns at the fast corner (ff_n40C_1v95, hold; setup 3.949 ns) with a 5 % derate, 0
routing and antenna violations, 1 156 cells; its self-checking bench around the model (ctrl_tb): 0
failures, 0 unknown outputs after reset, 146 cycles at worst from reset to cal_done, and the '0'
error bound at each corner's nepers a code as listed misses (doc/gain_budget.md).

The transient's tone goes where the transient's tank rings (the 37 ps trapezoidal step rings an LC
about 2.5 % low: 2.378 GHz at every corner on the channel). The sensitivity to a 2.44 GHz tone is
the row sens_244_dbm.

## Curves

S11 at the RF pin against frequency, at the four corners (s11 bench, LNA schematic loaded by the
extracted core at code 12; P1, `make doc/s11.png`):

![S11](s11.png)

The tank's envelope after a five-cycle -80 dBm burst at the park and one code up (park bench, tt,
extracted core; P1, `make doc/envelope.png`): the park decays by about 1e-6 in 1 us, one code up
grows to the pair's limit cycle.

![envelope](envelope.png)

The receiver from reset at tt (S2, `make doc/bits.png` from `make sim`): the DAC code through the
trim search, the binary search, the retest and the ramp-height search; then 1011 at -65 dBm, read
right.

![bits](bits.png)

The bit error rate against input power at 1 Mb/s, tone at the tank's resonance, with the
calibration that seed 1 leaves (model, parameters from the extracted receiver; P1, `make
doc/ber.png`). At ss_hot and ss_cold the '0' error at the ramp height that the search keeps holds
the BER above 1e-3 at every power (signoff/pending: sensitivity).

![BER](ber.png)

The drawn core, 155.9 x 174.8 um (layout/wurx_core.tcl; `make doc/layout.png`):

![layout](layout.png)

## Not met in this cut

signoff/pending lists every miss with its cause; the ones a user meets: the model's sensitivity
misses -72 dBm at tt (-68.33 dBm), ss_cold (no 1e-3 up to -20 dBm) and ff_cold (-71.68 dBm), C13;
the '1''s margin over the bit path's trip is not sized yet (one_margin), so a stored ramp height
holds only at the reference current and temperature it was found at (Calibration); the frequency
trim is a factory trim, with no calibration against CLK5 and no other channel.
