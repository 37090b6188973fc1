# Design failures: wurx_lna and the s11 bench

Figures are from the schematic: the s11 bench (benches/s11.sp) and sweeps of the same circuit with
one value changed, at the corner named.

## A small input device could not be matched through the pad's capacitance
- Failed: the first cut (M1 W=48, 0.64 um fingers, 1.5 mA; pad capacitance 150 fF) left 3 to 15 ohm
  of real part at rfin for Ls from 0.5 to 7 nH at tt; no series Lg (8 to 16 nH) brought the worst
  in-band S11 below -7.9 dB, at tt alone.
- Cause: rfin carries about 0.25 pF (pad estimate, ESD diodes, wiring) in shunt ahead of the gate
  branch, whose own capacitance was ~80 fF. A shunt capacitance Cp ahead of a capacitive branch Cb
  divides the branch's real part by about (1 + Cp/Cb)^2, and sky130's nfet puts ~40% of its gate
  capacitance in Cgd, which shunts the gate the same way. More Ls does not help: the real part
  levelled off at 15 ohm from 5 to 7 nH.
- Fix: M1 widened to W=222 (74 fingers of 3 um, Cgg 0.15 pF), comparable to the shunt; the match
  now meets 25 to 31 ohm at rfin. S11 <= -8 dB needs only 22 to 116 ohm, so Lg = 9 nH with
  Ls = 2.5 nH gives -11.1 to -13.2 dB over the four corners.

## Gm_eff is below the planned 0.04 S
- Failed: Gm_eff (Norton current into the tank per volt of source EMF, 2.44 GHz) is 23 mS at tt,
  19 mS at ss_hot, 28 mS at ff_cold, against ~40 mS in the plan.
- Cause: the input Q is ~1.6, set by ~0.4 pF of total input capacitance (pad, ESD, DC-block plate,
  device); the plan's figure (review R8) counted no pad capacitance and a 50 ohm real part at the
  gate. Pushing Q up needs less capacitance at rfin, which the pad and ESD fix.
- Fix: none in the cell. The receiver's gain budget and the model must take the measured figure
  (s11 bench, gm_eff_ms, per corner). Less Ls trades S11 margin for gain: in the sizing sweep
  2 nH gave about 10% more Gm_eff and about 1 dB less worst-corner S11 margin.

## The cascode at M1's width loaded the tank
- Failed: with M2 as wide as M1 (W=210, L=0.15), out put 115 fF on tp; the tank's capacitors were
  sized for ~60 fF from the LNA.
- Cause: the cascode's drain junction and overlap scale with its width.
- Fix: M2 at about half of M1's width (W=105 nf=35): out is 62 fF with its wire load.

## The cascode at L=0.15 let the tank back into the input
- Failed: at tt, as the tank's tail current rose toward the pair's threshold, S11 went from -11.6 dB
  (0.40 mA) to -10.2 dB (0.46 mA), and to -3.6 dB at 0.50 mA; the tank-to-RF-pin transfer was
  -49 dB and out loaded tp with 0.20 mS.
- Cause: M2's output conductance at L=0.15 carries the tank voltage to M1's drain, and M1's large
  Cgd carries it on to the gate. A parked tank has almost no net loss, so its voltage is large.
- Fix: M2 (and its twin M5) at L=0.3: -62 dB tank to RF pin, 0.05 mS on tp, S11 -12.7 dB at a
  0.46 mA tail. It costs 7% of Gm_eff.

## The bias current fell when the cascode got longer
- Failed: with M2 at L=0.3, the LNA drew 1.42 mA at tt instead of 1.5 mA.
- Cause: M1's drain fell from 0.90 V to 0.82 V; at L=0.15 that drain-induced barrier lowering had
  been adding ~7% to the 70:1 finger ratio.
- Fix: 74 fingers in M1: 1.49 mA at tt (1.31 mA at ss_cold, 1.64 mA at ff_cold).

## Pad capacitance: extraction of the kit's pad cell was not usable
- Failed: magic's capacitance extraction of the flattened sky130_ef_io__analog_noesd_pad gave
  several pF on P_CORE, which a 75 x 200 um cell cannot hold (a 10 x 10 um met3 test box extracted
  as expected, 2.9 fF).
- Cause: not found.
- Fix: a hand estimate from the pad cell's geometry and magic's sky130A coefficients, 130 fF,
  drawn as a labelled capacitor. The s11 row holds for 65 to 160 fF at every corner; at 200 fF
  it fails at three of the four, so an extracted pad must be checked against that range.
