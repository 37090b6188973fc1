Design review
=============

The plan of wurx was broken with worked cases before design work (findings R1 to R10),
and a second reading of the plan added cases C1 to C4. Each row names the failing case, its
severity, the fix (or why there is none) and the test or run that now covers it. Runs named
"CI" are ``signoff run signoff/wurx.toml`` in ``make test``; all figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The ramp's gain was unbudgeted: a +1 mA square-law ramp gives ~100 Np, so noise or numerical
       residue saturates before the strobe and every '0' reads 1.
     - serious
     - The ramp lifts the tail by a fraction of the code range: three binary ramp units (the DAC
       sink's device, 3/8, 6/8 and 12/8 of a 32 uA unit near the strobe at tt) on a 2 pF MIM ramp,
       scaled by rh. A fixed ramp cannot serve both ends of an LSB (doc/gain_budget.md), so the
       controller's ramp-height search picks rh per chip: the largest height at which a quiet input
       does not trip, less one step.
     - wake bench, rows rx_1011_tt and rx_1011 (input noise from .noise as seeded trrandom);
       qdac bench (design aid) for the ramp; the model's two ends of the LSB are not built (pending:
       model)
   * - R2
     - The DAC's full scale missed the critical current at ss_hot.
     - serious
     - Unit 32 uA, full scale 2.02 mA. The tank bench measured the critical tail before sizing:
       0.46 mA at tt, 1.09 mA at ss_hot, 0.15 mA at ff_cold (pair W=20u).
     - park bench, row dac_span at four corners x 6 samples (CI)
   * - R3
     - The search judged amplitude, not growth.
     - serious
     - Each trial starts from the kick (2.6 fF MIM, ~2.3 mV) with the RF idle; the trip level
       (~100 mV of tank amplitude) is far above it. The park bench applies the same rule to the
       tank's admittances.
     - park bench, rows park_decay, park_grow, dac_span (CI); ctrl_tb cases; model_threshold pending
   * - R4
     - A long burst drove the park bench's tank into limiting.
     - serious
     - Five RF cycles of -80 dBm (~1 mV in the tank); threshold bracketed by admittance; two 1.5 us
       transients, at the park and one code up.
     - park bench (CI)
   * - R5
     - CI time did not close.
     - serious
     - One bracketing start and one transient start per park sample (2.5 min); wake at a 20 ps step
       limit with 200 ps noise samples. The wake bench is still the long pole (see README, CI time).
     - CI wall time, recorded in the README
   * - R6
     - Six binary trials cannot cover 65 outcomes.
     - moderate
     - Seven trials.
     - ctrl_tb cases T = 0, 1, 17, 63, none and a sweep of every threshold; ctrl_tb.search_cycles
       (140 at worst with retest and ramp search); model.search_cycles pending
   * - R7
     - The chance of landing in the gap between the park rows was understated.
     - moderate
     - One LSB of G_net is 69 uS (ss_hot) to 280 uS (ff_cold), >= 40 uS everywhere. Residual: a
       park whose G_net lies between -2 uS (the 8 us retest's reach) and +0.22 uS (decay 0.95)
       fails park_decay; the first park runs at ss_hot met one (G = -0.95 uS).
     - park rows; the residual stays listed in signoff/pending where a sample shows it
   * - R8
     - The LNA's Gm_eff of 0.1 S was out of reach.
     - moderate
     - Budgeted with the pad and ESD: the LNA reaches 19 to 28 mS (s11 bench, gm_eff_ms), below
       the plan's 40 mS; input Q ~1.6. The gain budget uses the measured figure.
     - s11 row at four corners (CI); the model's LNA characterisation is pending
   * - R9
     - The resonance leaves the band at the cap corners, and the benches hid it.
     - moderate
     - Every bench finds the resonance at its corner and prints f0_ghz (2.30 GHz at ss_hot to 2.60
       GHz at ff_cold in the park runs). sens_244_dbm belongs to the model (pending).
     - park and wake benches print f0_ghz; datasheet pending
   * - R10
     - The strobe and the quench reset shared a clock edge.
     - moderate
     - The strobe rises on CLK5's falling edge in slot 4, 100 ns before the quench.
     - ctrl_tb edge-order check; wake bench
   * - C1
     - Ordinary detector and comparator offset (5 mV) exceeds a 3 mV trip signal of a square-law
       detector at 20 mV: code 0 trips, or a '1' is missed, and no row draws it.
     - serious
     - The trip level sits at ~100 mV of tank amplitude per node, where the detector's output is
       tens of mV, far above a few mV of offset; the ramp-height search calibrates the whole chain
       with a quiet input, so an offset moves rh, not the decision. Trim bits were not added.
     - still open: no wake run draws detector and comparator mismatch (signoff/pending:
       wake_mismatch)
   * - C2
     - No fixed ramp and trip level serve both ends of the LSB, and the ramp-height search had no
       port.
     - serious
     - rh[2:0] added to wurx_ctrl, wurx_top, wurx_core and wurx_qdac; the search runs after the
       park inside the 150 cycles. The model and the drawn core will carry it when built.
     - wake bench (rh_code printed); ctrl_tb ramp cases
   * - C3
     - The search can park on a code that grows too slowly to trip in 2 us, while the park bench
       tested a different code.
     - serious
     - The controller retests the park for 40 cycles and steps down once if it trips; the park
       bench applies the same rule (2 us and 8 us growth limits) to the admittances and tests the
       code that the rule picks. A code growing slower than -2 uS still passes (R7 residual). On
       transistors the search lands further up: the trip level (~100 mV) is above the limit cycle
       just over the threshold, so the controller parked 6 codes up at tt (wake bench). Still open.
     - park bench; ctrl_tb slow-code case; wake bench (park_code); signoff/pending:
       park_rule_vs_search
   * - C4
     - QCLK's phase against CLK5 is undefined, so the strobe can fall into the next bit.
     - serious
     - Both clocks rise together at the bit edge; the controller samples qclk on CLK5's falling
       edge and enters slot 1 at the next rising edge after a new high.
     - ctrl_tb: qclk aligned, leading and lagging by 1 ns; wake bench (both clocks rise together)
