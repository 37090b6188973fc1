Design review
=============

The plan of wurx was broken with worked cases before design work (findings R1 to R10),
a second reading of the plan added cases C1 to C4, and a review of the first cut and of the
revised threshold search added F1 to F8 and S1 to S5; a review of the extracted core added E1 to
E6 and e1 to e5. Each row names the failing case, its severity, the fix (or why there is none) and
the test or run that now covers it. Runs named "CI" are ``signoff run signoff/wurx.toml`` in
``make test``; figures of rows R1 to S5 are from the schematic, of E1 to e5 from the extracted core.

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
     - The ramp is a copy of the parked code's sinks, scaled by rh (5 bits) and shaped by a MIM
       ramp: at most 0.91 Np a step and 10 to 19 Np at rh = 31 (qdac bench, doc/gain_budget.md).
       A fixed ramp cannot serve both ends of an LSB, so the controller's ramp-height search picks
       rh per chip: the largest height at which the judged quiet bits stay quiet, less one step.
     - wake bench, rows rx_1011_tt and rx_1011 (input noise from .noise as seeded trrandom);
       qdac bench (design aid) for the ramp; the model bench (its '0' error at the kept height,
       zero_err, and sens_dbm, which misses at tt, ss_hot and ss_cold: signoff/pending)
   * - R2
     - The DAC's full scale missed the critical current at ss_hot.
     - serious
     - Unit 32 uA, full scale 2.02 mA. The tank bench measured the critical tail before sizing:
       0.46 mA at tt, 1.09 mA at ss_hot, 0.15 mA at ff_cold (pair W=20u).
     - park bench, row dac_span at four corners x 6 samples (CI)
   * - R3
     - The search judged amplitude, not growth.
     - serious
     - Each trial starts from the kick (2.6 fF MIM; 0.7 to 0.9 mV a node through a 200 ps edge, model
       bench on the extracted core, against ~2.3 mV planned) with the RF idle; the sampler's level
       d (6.5 to 6.9 mV a node at 1.8 V on the schematic; 6.8 to 8.8 mV on the extracted core, model
       bench) is about three planned kicks and about ten measured ones, so a trip means growth.
     - wake bench, rows park_trial_quiet and park_trial_trips (CI); ctrl_tb cases around the model;
       model bench, row model_threshold (CI)
   * - R4
     - A long burst drove the park bench's tank into limiting.
     - serious
     - Five RF cycles of -80 dBm (~1 mV in the tank); threshold bracketed by admittance; two 1.5 us
       transients, at the park and one code up.
     - park bench (CI)
   * - R5
     - CI time did not close.
     - serious
     - One bracketing start and one transient start per park sample; the wake from a stored
       calibration (code, trim, ramp height from the bench's own short runs), its retests giving the
       trial rows; a 37 ps step limit at reltol 1e-3. CI is still over its aim (F2; README).
     - CI wall time, recorded in the README
   * - R6
     - Six binary trials cannot cover 65 outcomes.
     - moderate
     - Seven trials.
     - ctrl_tb cases T = 0, 1, 17, 46, 63, none and a sweep of every threshold; ctrl_tb.search_cycles
       (146 at worst with the trim search, retest and ramp search); model bench, row search_cycles
       (CI, 20 noise seeds a corner)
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
     - s11 row at four corners (CI); the model bench measures Gm_eff on the whole receiver at each
       corner (gm_eff_ms, CI)
   * - R9
     - The resonance leaves the band at the cap corners, and the benches hid it.
     - moderate
     - Every bench finds the resonance at its corner and prints f0_ghz (2.30 GHz at ss_hot to 2.60
       GHz at ff_cold in the park runs); the model prints the sensitivity to a 2.44 GHz tone.
     - park and wake benches print f0_ghz; model bench, sens_244_dbm (CI); doc/datasheet.md
   * - R10
     - The strobe and the quench reset shared a clock edge.
     - moderate
     - The strobe rises on CLK5's falling edge in slot 4, 100 ns before the quench.
     - ctrl_tb edge-order check; wake bench
   * - C1
     - Ordinary detector and comparator offset (5 mV) exceeds a 3 mV trip signal of a square-law
       detector at 20 mV: code 0 trips, or a '1' is missed, and no row draws it.
     - serious
     - The bits trip at ~40 mV of tank amplitude a node (36 to 45 mV, detect bench), where the
       detector's rise is ~7 mV at the comparator: a 100 mV trip sat on the pair's limit cycle at
       the ramp's top and left the receiver deaf (doc/failures.md). The comparator's own width-ratio
       trip was cut to a few mV and the rest is a current in a poly resistor; the replica follows the
       tank's common mode. The ramp-height search calibrates the whole chain, its offset included,
       with a quiet input; how far offset moves the trip is for the receiver's mismatch runs
       (signoff/pending: recorded_runs). The search's
       sampler, which judges a few mV, has a 5-bit trim searched at every start; its offset is
       12.4 mV rms of held difference (more than estimated), so about one chip in twelve runs
       out of trim and raises cal_err (listed: sampler_offset).
     - ctrl_tb trim cases; sampler bench (12 mismatch samples, design run); the receiver's
       mismatch samples are not run yet (signoff/pending: recorded_runs)
   * - C2
     - No fixed ramp and trip level serve both ends of the LSB, and the ramp-height search had no
       port.
     - serious
     - rh[2:0] added to wurx_ctrl, wurx_top, wurx_core and wurx_qdac; the search runs after the
       park inside the 150 cycles. The drawn core carries it (layout/wurx_core.tcl), and so does
       the model (model/wurx_model.sv).
     - wake bench (rh_code printed); ctrl_tb ramp cases
   * - C3
     - The search can park on a code that grows too slowly to trip in a trial, while the park bench
       tested a different code.
     - serious
     - The controller retests the park for 16 strobes and steps down once if it trips. The wake
       bench loads the controller on transistors at P + 1, P one below the admittance threshold: it
       must trip within 8 strobes and step to P, where the retest must stay quiet (a trip there
       steps down again, up to three codes). At the nominal draw of each corner only (listed:
       trial_samples). The park bench judges its rows where the transient puts the threshold.
     - wake bench, rows park_trial_quiet and park_trial_trips (CI); ctrl_tb slow-code and load
       cases
   * - C4
     - QCLK's phase against CLK5 is undefined, so the strobe can fall into the next bit.
     - serious
     - Both clocks rise together at the bit edge; the controller samples qclk on CLK5's falling
       edge and enters slot 1 at the next rising edge after a new high.
     - ctrl_tb: qclk aligned, leading and lagging by 1 ns; wake bench (both clocks rise together)
   * - F1
     - The search trips far above the threshold: a trial tripped at ~100 mV a node through the
       peak detector, while the limit cycle just past the threshold is A1 sqrt(dG / LSB) with A1
       ~42 mV; the first cut parked at 23 against an admittance threshold of 17 (tt) and read 0000.
     - serious
     - The comparator samples the tank: a track-and-hold on tp and tn, a 5-bit capacitive trim
       searched at every start, d = 6.5 to 6.9 mV a node at K = 5 steps (sampler bench, four
       corners). A1 was measured (38 to 47 mV, limit bench), not raised: doubling it needs about
       3 mA of critical tail at ss_hot, past the DAC's full scale; the dead zone it leaves (about
       7 to 9% of chips parking one code high) is stated in doc/gain_budget.md and listed.
     - rows park_trial_quiet and park_trial_trips (wake bench, four corners at the nominal draw,
       CI); wake bench at four corners (CI); sampler bench (design runs)
   * - F2
     - CI took 73 minutes, the wake bench running the receiver from reset (~36 us) at four corners.
     - serious
     - The wake bench wakes from a stored calibration through the controller's load port (code,
       trim, ramp height: no searches; the trim from a 2 us run and the height from four one-bit
       runs of its own; then the retests and the bits: ~18 us of the receiver in all); from reset it
       runs at tt and ss_hot as make targets (make sim, make sim_ss_hot). The step limit went from
       20 to 37 ps and reltol back to 1e-3 (the resonance the tone follows is measured at the same
       settings). The blocks grew (the sampler and the ramp took the receiver from ~130 to ~330
       MOSFETs), so CI is still over 30 minutes: 58 min 54 s in run C3 (66 min 18 s in C2), about 5 CPU-hours, the park
       samples first by the order of the locked rows (README; listed as ci_time).
     - clean-clone CI wall time, in the README
   * - F3
     - The ramp-height search judged a height on one quiet bit: a height whose noise trips 30% of
       bits was kept 70% of the time.
     - serious
     - Five bits of rh; one quiet bit at each coarse height, three at each of the last two, two
       more at a coarse height that ends the search (three steps down if it trips), then one step
       of back-off. Mean '0' error at the kept height 8.4e-4 at worst over the search's outcomes
       with 1.2 Np steps.
     - ctrl_tb noisy-height cases (kept 11 to 18 of 40, exact chance 0.34) and ramp_bound
   * - F4
     - The park bench's rule assumed perfect detection, so the park rows passed on a code that the
       search on transistors never picked.
     - serious
     - The wake bench runs the controller on transistors: it loads P + 1, the retest must trip
       within a trial's 8 strobes and step down to P, and the retest at P must stay quiet. The park
       bench takes the threshold where the transient's envelope grows (the admittance only brackets
       it), so its rows judge the code the trials pick.
     - rows park_trial_quiet, park_trial_trips (wake bench, CI); park rows (CI)
   * - F5
     - The receiver listens 100 to 140 MHz outside the band at ss_hot and ff_cold.
     - moderate
     - The frequency trim (wurx_ftune, row E1) puts the tank within half a step of 2.44 GHz at every
       corner and sample; tuning to other channels is later work. The benches print f0_ghz and
       ftune; the model prints the sensitivity at 2.44 GHz (sens_244_dbm).
     - park bench, row f0_on_channel (CI); wake bench (f0_ghz); model bench (sens_244_dbm, CI);
       doc/datasheet.md
   * - F6
     - No received bit drew detector or comparator mismatch.
     - moderate
     - Three mismatch samples of the whole receiver at tt, outside CI (every device drawn), on the
       wake bench's load path with the trim from each sample's own trim run: trims 14, 19 and 13;
       bits 0000, 0011 and 1011. The misses come from the ramp's start level and from the
       stand-in's ramp runs coming before the retests (doc/failures.md); listed.
     - doc/recorded_runs.md (make rec_mismatch); signoff/pending: recorded_runs
   * - F7
     - Source files opened with paragraphs of ports, steps and timing.
     - minor
     - A title line and short comments (wurx_ctrl.sv, the benches' headers shortened to what they
       measure and leave out).
     - reading
   * - F8
     - The resonance of the tone and of the transient's tank disagreed by 0.7% at a 20 ps step.
     - minor
     - Kept: the wake bench measures the ringing at its own step limit (37 ps now, ~2.5% low) and
       puts the tone there; it prints f0_ghz and f0_tran_ghz. At reltol 1e-4 the step control cut
       the step to ~25 ps wherever the tank moved, which moved the transient's resonance by tens of
       MHz under the tone ('1' 7 mV instead of 24 mV at tt); reltol is 1e-3 now, the step stays at
       its limit.
     - wake bench
   * - S1
     - A sampler loading the tank only during the search moves the threshold between search and
       reception.
     - critical
     - The track-and-hold stays on the tank in both modes (only its strobes stop); the admittance
       bracketing, the trials and the bits all run with it in place. Its load is 42 to 47 fF and
       57 to 108 uS a node (more than the ~16 uS planned; listed).
     - park and wake benches (the sampler is in wurx_top in every deck)
   * - S2
     - Strobe phases do not scatter: 2440 MHz is 488 x 5 MHz, and one-sided sampling catches
       A > d on at most half the phases.
     - high
     - Four sampling taps ~1/8 RF period apart (tap delay 33 to 98 ps over corners) and both
       polarities (trim c0 + K and c0 - 1 - K), the taps reversed in the "-d" half so that no tank
       frequency lands every strobe on one phase.
     - sampler bench at 2440 and 2442.5 MHz; ctrl_tb phase cases (one tap only, "-d" only, drift,
       a formerly blind frequency)
   * - S3
     - The trials did not fit 150 cycles at a useful dead zone.
     - high
     - Trials of one quench cycle and 8 strobes, kick ~2.3 mV (about d / 3), 16-strobe retest,
       5-strobe trim search: 146 cycles at worst.
     - ctrl_tb search_cycles; model bench, row search_cycles (CI)
   * - S4
     - The ramp never reached a noise trip at some corners.
     - high
     - The ramp copies the parked code's sinks (it scales with the tail current), 5 bits: span
       10 to 19 Np at rh = 31 with the park one LSB below, steps at most 0.98 Np.
     - qdac and tank benches (design runs, doc/gain_budget.md); wake bench (rh_code)
   * - S5
     - The CI budget was short: the wake from reset alone took ~34 us a corner.
     - medium
     - As F2.
     - clean-clone CI wall time, in the README

   * - E1
     - The tank rests outside 2.40 to 2.48 GHz at every corner on the extracted core (2.358 GHz tt,
       2.225 ss_hot, 2.241 ss_cold, 2.499 ff_cold): a 2.44 GHz transmitter is about 24 dB down the
       parked tank's response at tt, and the benches move the tone to the tank.
     - critical
     - A frequency trim, wurx_ftune: an 8-bit binary bank of kit MIMs on tp and tn switched by
       NMOS, code ftune held by the controller from the stored calibration; the fixed MIMs cut to
       25.7 um, so that ss_hot rings above 2.44 GHz with the bank off and ff_cold below it with the
       bank on (ftune 30 at ss_hot to 228 at ff_cold). Every bench finds ftune by AC at its corner
       and sample. On the channel the receiver at tt first read 0000: the sampler's track-and-hold
       loaded the tank only in one state of the trial's strobe, so the retest at the park tripped;
       a load twin switched in antiphase fixed it (doc/failures.md; signoff/pending: sampler_load).
       The trim's switch nodes then showed no DC path: after the controller set ftune the tank at
       the first code past the threshold did not grow; gated bleeds to vss fixed it.
     - park bench, row f0_on_channel (f0 at the park within half a step of 2.44 GHz, 24 samples,
       CI); wake, model and core benches print ftune and f0_ghz; the wake bench prints the
       threshold over a strobe period (thr_strobed_code)
   * - E2
     - The ramp-height back-off is one code, about 0.3 Np at ss_hot, not a regeneration of ~1.2 Np:
       the '0' error at the kept height is far above 1e-3.
     - serious
     - The nepers a code measured at the four corners (ramp bench: 0.54 tt, 0.29 ss_hot, 0.24
       ss_cold, 0.31 ff_cold); the search takes three quiet bits a height; the back-off is a
       parameter, RH_BACKOFF, two codes (1.08 Np at tt, 0.48 to 0.62 elsewhere), since six (1.2
       Np at every corner) silenced the '1' at tt (E6). Partly built.
     - ctrl_tb (ramp_bound at each corner's nepers a code, listed misses over 1e-3); model bench
       zero_err; signoff/pending: rh_backoff_nepers
   * - E3
     - A chip that parks one code high oscillates and is deaf; the sampler's phase cover k is 1.9 to
       2.8, so the share is larger than estimated.
     - serious
     - Finer phase cover and a trim stepped from a reference; not built in this cut.
     - model bench, park_off_share (the share of draws parked one code off, printed at each corner)
   * - E4
     - A stored calibration is retested only downward: a chip that warmed parks further below its
       threshold with no error raised.
     - serious
     - A two-sided reload: the stored code must stay quiet and the code one up must trip; a quiet
       code one up steps up, at most three codes, then the whole calibration.
     - ctrl_tb (loads at P - 3 to P + 3 and the fallback); the wake run loaded at P - 2 is not yet
       recorded (signoff/pending: recorded_runs)
   * - E5
     - The DAC barely spans ss_hot (thresholds 51 to 53 of 63).
     - serious
     - With the tank at 2.44 GHz the coil loses less at ss_hot (its parallel loss falls as 1/f^2),
       which leaves the DAC at least 20 % of headroom with the trim's switches in place; the DAC
       is unchanged.
     - park bench, row dac_headroom (-G(63)/G(0) at least 0.2, 24 samples, CI); the crossing run
       at ss_hot with coil Q 8 (doc/crossings.md)
   * - E6
     - The '1' at the strobe is bound by the limit cycle, 1 to 2 dB over the trip.
     - serious
     - A1, the ramp's last step and the trip sized together; not built in this cut (signoff/pending:
       one_margin). It bounds the back-off of E2.
     - model bench: at tt the BER falls from 0.4 to under 1e-3 over about 3 dB (-75 to -72 dBm), the '1'
       against the trip; on the channel sens_dbm is -72.54 dBm at tt, 0.54 dB inside the limit
       (design run of 2026-12-22)
   * - e1
     - The sampler's offset is 12.4 mV rms, three times the estimate from device areas.
     - moderate
     - A bench that separates its terms, then dummy switches or bottom-plate sampling; later work,
       the receiver over mismatch.
     - signoff/pending: sampler_offset
   * - e2
     - The bit path's offset cannot be trimmed: one sample in six read 1 with equal inputs.
     - moderate
     - An offset trim on the bit path searched at reset, or a larger pair; later work, the
       receiver over mismatch.
     - signoff/pending: bit_path_offset
   * - e3
     - The kick reaches the tank's 2.6 fF capacitor from the bench's bridge, with no driver in the
       core.
     - moderate
     - Two minimum inverters inside the core (wurx_pair: MK1, MK2) drive it from the core's supply;
       drawn (core.toml SIGNOFF PASS).
     - reading of spice/wurx_core.spice; wake bench
   * - e4
     - The code's current is steered to VDD while quenched, not switched off.
     - minor (power is 4 mW of 12)
     - Switch it off where the DAC's start-up allows; later work, the receiver over mismatch.
     - wake bench, row power
   * - e5
     - The park rows judge a code that the bench picks; the controller's decisions on transistors
       are shown at the nominal draw of each corner only.
     - moderate
     - The receiver's decisions at mismatch samples, recorded; later work, the receiver over
       mismatch.
     - signoff/pending: trial_samples
