# Crossings of supply, temperature and passives

Each block's shortest bench, run once outside CI at the crossings that the supply and temperature
ranges allow, beside the typical corner. All figures are from the schematic, in design runs with a
scratch sign-off configuration that adds these corners to the locked ones (`signoff sim CONFIG
BENCH --corner NAME`), on 2026-12-21 in the working tree of this cut (the detector chain later the
same day, below):

| name | process | vdd | temp | res, cap |
|---|---|---|---|---|
| x_ss_cold_nom | ss | 1.62 V | -40 C | nominal |
| x_ff_hot_low | ff | 1.62 V | 85 C | nominal |
| x_ss_rclow | ss | 1.62 V | 27 C | low (passives fast against slow transistors) |
| x_ff_rchigh | ff | 1.98 V | 27 C | high (passives slow against fast transistors) |

## LNA (s11 bench)

| corner | s11_max_db | gm_eff_ms | lna_ma | stack_margin_v |
|---|---|---|---|---|
| x_ss_cold_nom | -11.56 | 23.2 | 1.33 | 0.46 |
| x_ff_hot_low | -12.69 | 20.4 | 1.34 | 0.58 |
| x_ss_rclow | -10.88 | 21.8 | 1.40 | 0.50 |
| x_ff_rchigh | -15.06 | 24.4 | 1.61 | 0.92 |

The s11 row (at most -8 dB) holds at every crossing.

## Pair (tank bench: ideal tail source, 60 fF a node for the LNA; a design aid)

| corner | critical tail | one LSB of G_net (32 uA) | f0 at the threshold |
|---|---|---|---|
| tt | 470 to 520 uA | 134 uS | 2.443 GHz |
| x_ss_cold_nom | 280 to 300 uA | 200 uS | 2.450 GHz |
| x_ff_hot_low | 820 to 870 uA | 85 uS | 2.440 GHz |
| x_ss_rclow | 300 to 320 uA | 169 uS | 2.590 GHz |
| x_ff_rchigh | 670 to 720 uA | 123 uS | 2.310 GHz |

Every critical current lies inside the DAC's 2.02 mA; the LSB stays above the 40 uS that review
R7 asks. (The receiver's own thresholds sit higher: the LNA, the detector and the sampler add loss.)

## Quench DAC's ramp (qdac bench)

| corner | largest step, park at the threshold | span at rh = 31, park one LSB below | ramp at rh 31 over the code's current |
|---|---|---|---|
| tt | 0.91 Np | 20.6 Np | 0.47 |
| x_ss_cold_nom | 0.85 Np | 15.3 Np | 0.39 |
| x_ff_hot_low | 0.90 Np | 23.6 Np | 0.49 |
| x_ss_rclow | 0.89 Np | 17.1 Np | 0.43 |
| x_ff_rchigh | 0.75 Np | 8.5 Np | 0.50 |

The bench converts current to Np with the LSB and C of the nearest locked corner (its table keys
on supply and temperature), so the crossings' Np are approximate; both limits (step at most 1.2 Np,
span at least 5 Np) hold.

## Sampler (sampler bench; K = 5 trim steps, "-d" at c0 - 1 - K, taps reversed in the "-d" half)

| corner | flip code | trim step (held) | d_mv / dm_mv a node | tap step | worst trip over d, 2440 / 2442.5 MHz | load a node |
|---|---|---|---|---|---|---|
| tt | 17 | 2.31 mV | 6.79 / 5.94 | 54 ps | a_trip 12.9 mV, 1.91 d | 44 fF, 79 uS |
| x_ss_cold_nom | 17 | 2.10 mV | 5.75 / 5.81 | 84 ps | 1.54 d | 44 fF, 81 uS |
| x_ff_hot_low | 17 | 2.03 mV | 5.87 / 5.31 | 50 ps | 2.15 d | 45 fF, 72 uS |
| x_ss_rclow | 17 | 1.84 mV | 5.19 / 4.94 | 72 ps | 1.60 d | 43 fF, 74 uS |
| x_ff_rchigh | 17 | 2.89 mV | 8.49 / 7.42 | 46 ps | 2.76 d | 46 fF, 75 uS |

Misses here, listed in signoff/pending (sampler_crossings):
- d follows the supply: the capacitive trim steps its units from VDD to 0, so d is 5.2 to 5.9 mV
  at 1.62 V and 8.5 mV at 1.98 V (x_ff_rchigh), outside the 5 to 8 mV aimed at. A trim stepped
  from a reference instead of VDD would hold it.
- The worst trip amplitude over d rises to 2.1 to 2.8 at 2442.5 MHz (a tone half-way between two
  multiples of 5 MHz), where the taps in reverse order in the "-d" half cover less (the cost of
  bounding the blind frequencies; ctrl_tb ph_cover).

## Detector chain (detect bench)

Run at the four crossings on 2026-12-21 (commit 2f0fc26, reltol 1e-3 as in signoff/wurx.toml, the
bench's own 20 ps step, one ngspice start a corner). The bit path's trip amplitude against the
locked corners' 35.8 to 44.7 mV:

| corner | trip_mv | trip_dcm30_mv | trip_in_mv | dv0_mv | quiet / out_25 / out_60 | decide_ns | out_next | clear_ns | i_ua |
|---|---|---|---|---|---|---|---|---|---|
| x_ss_cold_nom | 33.9 | 33.2 | 5.77 | -4.51 | 0 / 0 / 1 | 1.28 | 0 | 0.28 | 49.4 |
| x_ff_hot_low | 44.3 | 44.0 | 7.12 | -4.89 | 0 / 0 / 1 | 0.61 | 0 | 0.24 | 49.5 |
| x_ss_rclow | 36.2 | 35.9 | 5.60 | -3.97 | 0 / 0 / 1 | 1.01 | 0 | 0.27 | 52.3 |
| x_ff_rchigh | 46.2 | 46.2 | 9.09 | -5.49 | 0 / 0 / 1 | 0.41 | 0 | 0.24 | 49.1 |

The trip stays between 25 and 60 mV a node (out_25 0, out_60 1) at every crossing, under the pair's
limit cycle at the ramp's top; the tank's 30 mV drop moves it by 0.7 mV at most. droop_mv is 99 to
111 mV, as at the locked corners: the detector follows the envelope and does not hold a peak
(doc/failures.md).

## Tank coils at Q 8 (park bench, extracted core)

`make rec_q8` at ss_hot (doc/recorded_runs.md): with the coils at Q 8 instead of 10 the DAC still
finds the threshold, at code 58 of 63 (ftune 22, 2.4405 GHz), headroom 0.038; the park at 57 decays
(0.056) and 58 grows (112).
