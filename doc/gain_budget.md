# Gain budget of the shaped quench (design review R1; second review C2)

The numbers that sized the ramp and the trip level, at tt. Each input names the run that made it;
all are from the schematic. The linear-mode envelope of one tank node follows the SRO equation
(Hou, "Super-regenerative Receiver for UWB-FM", chapter 3):

    2C dA/dt = -G_net(t) A + i_d(t)

with C the capacitance of a node, G_net the node's net conductance (tank loss less the pair's gm,
less the ramp) and i_d the differential share of the LNA's current (half of it: the LNA drives tp
alone, so a node sees i/2).

## Inputs (tt)

| quantity | value | from |
|---|---|---|
| C a node | 2.15 pF | f0 = 2.429 GHz with 2.0 nH (wake bench, bracketing step) |
| one LSB of G_net near the threshold | 132 uS (codes 16 to 17) | wake bench, bracketing step: G(16) = +115 uS, G(17) = -17 uS |
| LNA Gm_eff (tank current per volt of source EMF) | 23.0 mS | s11 bench, gm_eff_ms |
| input-referred noise (EMF, 50 ohm source included) | 1.32 nV/sqrt(Hz) | wake bench, .noise step |
| trip level, tank amplitude a node | ~100 mV (89 to 118 mV over corners) | detect bench, trip_mv |
| ramp unit at the strobe | 14 uA, 58 uS of G_net (x1, x2, x4 by rh) | qdac bench (ramp current at 900 ns) |

## The two ends of the LSB, without the ramp (slots 1 to 4, T = 800 ns Q-enhanced)

| case | per-node amplitude | formula |
|---|---|---|
| '1' at -72 dBm (159 uV EMF, i = 3.66 uA), park one LSB below | 13.9 mV | i / (2 G) |
| '1' at -72 dBm, park at the threshold (G -> 0) | 0.34 V (the tank limits) | i T / (4 C) |
| '0', park one LSB below | 0.45 mV rms | (i_n / 4) / sqrt(G C), i_n = Gm_eff e_n = 30 pA/sqrt(Hz) |
| '0', park at the threshold | 4.5 mV rms | i_n sqrt(T / 2) / (2 C) |

A fixed trip level must sit above the worst '0' (4.5 mV rms; 3.7 sigma of a Rayleigh envelope for
1e-3 is 17 mV) and below the worst '1' (13.9 mV): it cannot at -72 dBm. A fixed ramp moves both
ends by nearly the same factor, so it cannot either: the regeneration that a ramp adds at G -> 0 is
G_ramp T_r / (3 x 2C), but at one LSB below it is smaller by up to LSB x T_r / 2C (9 Np over the
300 ns ramp). Hence the ramp-height search (controller, step 3).

## The ramp-height search

Each step of rh adds one ramp unit (58 uS at the strobe, square law over T_r = 300 ns), so at
G -> 0 a step is 58 uS x 100 ns / (2 C) = 1.35 Np of regeneration.

- Park at the threshold: the quiet input (4.5 mV rms) reaches a Rayleigh trip chance of one half
  (1.18 sigma = 100 mV) near rh = 2; the search keeps the largest quiet height less one step, rh = 1:
  the '0' is 17 mV rms, 5.9 sigma below the trip (error chance e^-17), while the '1' limits.
- Park one LSB below: quiet input 0.45 mV rms. At rh = 7 (406 uS at the strobe) G_net turns
  negative at 57% of the ramp and regenerates 3.7 Np: the quiet input stays near 20 mV, so the
  search keeps rh = 6 (2.7 Np after G_net crosses zero). The '1', already raised by the Q-enhancement
  as G_net falls, reaches several hundred mV.

The step of 1.35 Np is the back-off that the search keeps from the noise trip (second review C2
asks for at least 1.2 Np). Over corners the ramp unit is 6.8 uA (ss_hot) to 30 uA (ff_cold) against
one LSB of 69 to 280 uS (qdac and park benches), so a step is 0.21 to 0.94 LSB: finest at ss_hot,
coarsest at ff_cold. Making the ramp track the LSB more closely is open work.

The model that would show both ends of the LSB at every corner, and the sensitivity at 1e-3, is
not built (signoff/pending: model).
