# wurx datasheet (first cut)

2.4 GHz super-regenerative OOK wake-up receiver, SKY130, 1.62 to 1.98 V, -40 to 85 C, 1 Mb/s.
Every figure here is from the schematic, before the core was drawn, and names its run; "run R" is
`make test` started 2026-12-20 19:44 UTC on this machine. The figures on the drawn core's
extraction are in the README (run C5) and doc/layout.md. Curves are not made yet.

## Pins (wurx_top)

| pin | dir | function |
|---|---|---|
| rfin | in | RF pin, 50 ohm; the off-chip gate coil Lg (9 nH, Q 30) is part of the match |
| code5..code0 | in | quench DAC code, 32 uA a step (controller output) |
| rh4..rh0 | in | ramp height, 0 to 31 (controller output) |
| q_off | in | 1: all DAC current steered to vdd (quench) |
| ramp_en | in | 1: the ramp runs; 0: the ramp is held at its start level |
| kick | in | step that seeds the tank at each search trial |
| pk_rst | in | peak detector reset |
| cmp_clk | in | comparator strobe (high = decide) |
| cal | in | 1: the strobe judges the track-and-hold on the tank (search); 0: the peak detector (bits) |
| ph1, ph0 | in | sampling tap of the track-and-hold, four taps ~1/8 RF period apart |
| trim4..trim0 | in | the track-and-hold's offset trim, ~1.15 mV a node a step at 1.8 V |
| cmp | out | comparator decision, held between strobes |
| iref | in | 20 uA bias reference, sunk by the receiver |
| vdd, vss | supply | 1.62 to 1.98 V |

The controller (wurx_ctrl) adds clk (CLK5, 5 MHz), rst_n, qclk (1 MHz, rising with CLK5 at each
bit edge), load, code_in[5:0], trim_in[4:0] and rh_in[4:0] (a stored calibration: park code, the sampler's flip code, ramp height) and the outputs data, valid, cal_done,
cal_err.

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

Calibration after reset: the sampler's trim (5 strobes, tank quenched), a seven-trial binary search
of the DAC code (kick, then up to 8 strobes each through four taps and both polarities), a
16-strobe retest of the park, and a five-bit ramp-height search on quiet bits; 146 CLK5 cycles at
worst (ctrl_tb, RTL). From a stored calibration (load high): the retest of the stored code only,
20 cycles when it holds (ctrl_tb, RTL).

## Over corners (first cut, run R of 2026-12-20; superseded by the README's results)

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| supply, temperature | 1.8 V, 27 C | 1.62 V, 85 C | 1.62 V, -40 C | 1.98 V, -40 C |
| resonance f0 (GHz) | 2.429 | 2.288 | 2.303 | 2.581 |
| worst S11, 2.40-2.48 GHz (dB) | -13.18 | -11.07 | -11.87 | -13.14 |
| LNA Gm_eff (mS) | 23.0 | 19.4 | 22.9 | 27.7 |
| threshold code by admittance (6 samples) | 16-18 | 44-47 | 16-17 | 5-6 |
| worst decay at the park / growth one code up | 0.403 / 20.7 | 0.142 / 1.57 | 0.101 / 14.7 | 6.4e-5 / 11.2 |
| input-referred noise (nV/sqrt(Hz), .noise) | 1.33 | 1.74 | 1.16 | 1.01 |
| park code found by the controller | 23 | 55 | 22 | 9 |
| 1011 at -65 dBm: bits read (errors) | 0000 (3) | 1111 (1) | 1011 (0) | 0000 (3) |
| mean supply power while receiving (mW) | 4.09 | 4.74 | 2.94 | 4.00 |

The receiver listens at its tank's resonance (no channel tuning yet): 2.29 to 2.58 GHz over the
corners. Sensitivity and the response to a 2.44 GHz tone belong to the real-number model, which is
not built. The misses at tt, ss_hot and ff_cold, and their cause, are in README and
signoff/pending.
