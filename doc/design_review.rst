Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan
(R1–R8), and a second set of cases came later from a reading of the plan (C1). The offset loop's
change from a passive low-pass to an active integrator was reviewed the same way, by a reviewer who
had only the specification, the plan and the change (O1–O4). The plan for the corners, the drawn
TIA and the model was reviewed in a second round by a reviewer who had the specification, the plan,
the locked limits and the netlists as built (S1–S5). The plan for the rate setting, the
loss-of-signal detector and the drawing of the remaining blocks was reviewed in a third round by a
reviewer who had the specification, the plan and the netlists and results as built (E1–E5). The plan
for drawing the offset loop, the detector and the rate selector was reviewed in a fourth round by a
reviewer who had the specification, the plan, the new locked rows and the netlists and results as
built (F1–F5; F2, the planted faults on drawn blocks, comes with their layouts and is not built yet). Each
finding below is kept with its failing case, its severity, the fix taken and the test or run that
covers it. Runs are signoff runs of ``signoff/rxafe.toml`` unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The offset loop's error-amplifier noise reaches the TIA outputs through A_err·Gm_c unfiltered:
       about 0.5 µA rms referred to the input, which with the TIA's 0.45 µA exceeds 0.6 µA.
     - high
     - A second pole of at most 1.5 MHz at the error amplifier's output, a degenerated Gm_c pair,
       and an offset-loop share of at most 0.1 µA in the noise budget.
     - ``noise`` bench at every corner; ``ocl_irn_ua`` prints the offset loop's share from the
       noise contributions.
   * - R2
     - Offset: with 20 µm² input devices the error amplifier alone is 1.73 mV σ; the mean input
       leaves 1.9 mV through a loop gain of 200; mean + 3σ lands at 9–9.6 mV against 10 mV.
     - high
     - Error-amplifier input devices of at least 40 µm², DC loop gain of at least 54 dB, Gm_c
       offset over A_err at most 0.3 mV; budget mean + 3σ at most 6 mV.
     - ``offset`` row (30 fixed-seed samples at tt); ``ocl_loop`` prints ``t0_db`` at every corner.
   * - R3
     - A reversed offset loop passes every row: the operating point sits on the balanced but
       unstable point, the runaway is slower than the eye, "180° + phase" reads 250°, and a
       one-sided probe in a differential loop never crosses 0 dB.
     - high
     - Differential-mode probe pair in anti-phase with double injection; ``t0_db`` signed; phase
       unwrapped from DC; ``pm_deg`` is −180 when T(0) is not positive or \|T\| never falls
       through 1; the offset is read after a kick and 25 µs of transient.
     - ``tests/test_loop.py`` (T = ±500/(1+s/ω) and others), ``tests/test_loop_bench.py`` (the probe
       pair on a known ngspice loop, both signs); fault ``tests/faults/ocl_polarity.patch`` must
       fail ``offset_loop_stability``.
   * - R4
     - Jitter taken modulo the UI wraps: crossings at 0.96–1.04 UI read about 1 UI, and the chain
       delay moves with the corner.
     - high
     - Crossing phases about their circular mean, wrapped to ±0.5 UI, then peak to peak.
     - ``tests/test_eye.py::test_dj_straddling_the_boundary`` (known answer 0.08 UI) and the
       circular-spread tests in both orders.
   * - R5
     - With EN low at ff_cold, Vx rises to VDD and M7 sinks VDD/R7, about 3.8 mA against a 5 µA
       off budget.
     - high
     - EN is a TIA port and turns every branch off, M7 included.
     - ``startup`` prints ``off_ua`` at every corner.
   * - R6
     - The bandwidth split summed 1/f²; the real product of poles with R_in = 80 Ω and the TIA's
       output pole lands the chain 3–5 % above 700 MHz at ss_hot.
     - medium
     - Product of real poles; R_in at most 50 Ω at ss_hot; each LA stage at least 4 GHz into its real
       load; buffer at least 4 GHz.
     - ``ac`` at every corner; block AC runs (``bench/blocks``) recorded in the design notes.
   * - R7
     - The paper's Z2 is printed divided by Z_in; the exact half circuit has a first-order numerator,
       so a bare ξ = 0.3 pair peaks 4.8 dB; the booster gain is set by DC drops.
     - medium
     - ξ from the corrected formulas as the start and from a fit to the TIA's own .ac; final damping
       set by chain peaking of at most 1 dB and the eye and jitter rows; A set by overdrive.
     - ``bench/blocks/tia_ac.sp`` prints both ξ figures and the TIA's peaking; ``ac`` prints
       ``peak_db``.
   * - R8
     - After power-up the filter capacitors sit at 0 V and the triode resistors charge them at
       about 20 nA: the offset loop is dead for milliseconds.
     - medium
     - While EN is low, a pfet across each filter resistor precharges the capacitors to VDD.
     - ``startup`` prints ``ready_us`` at every corner (budget 20 µs).
   * - C1
     - No start-up figure observes the TIA, the only self-biased block: two equally dead TIA halves
       would leave the mirrored legs and the differential offset looking right.
     - high
     - ``bias_us`` also follows M2, M4 and M7 of both TIA halves and requires every watched current
       at the end of the enabled interval to lie within 2 % of the enabled operating point of the same
       corner, else it prints a failing number.
     - ``startup`` at every corner; ``tests/test_startup.py`` (a half that stays off, a half that
       settles late, in both orders).
   * - O1
     - The revised offset loop has no low-pass of a triode-PMOS resistor and an NMOS capacitor, which
       the specification names: its filter capacitor is MIM in the integrator's feedback, where an
       NMOS gate capacitor would sit at 0.17–0.26 V, below the 0.4 V threshold, and be depleted.
     - medium
     - The driver's outputs reach the correction pair through a triode pfet (gate at VSS, about
       47 kΩ) into an inverted NMOS gate capacitor at about 1.35 V; this low-pass is the loop's
       second pole, first centred near 1 MHz by hand calculation and since moved to about 2 MHz
       (0.8 pF) so that the chain does not peak where the high-pass meets it (design notes,
       offset loop); the pole is not simulated on its own.
     - ``ocl_loop`` (phase margin) and ``noise`` (``ocl_irn_ua``) at every corner; the own row
       ``chain_peaking`` (``ac.peak_all_db`` ≤ 1 dB) at every corner.
   * - O2
     - With 82–86° of phase margin the high-pass corner equals the crossover, 180 kHz at one
       corner: 3.4 % droop over PRBS31's 31-bit run against the planned 3 %.
     - low
     - A sixth R_f unit (+24 %).
     - ``ocl_loop`` prints ``fc_khz`` at every corner.
   * - O3
     - The planned model fault (the triode resistor with W and L exchanged) moves R_f by 3–24 % when
       it hits one of R_f's units, and no row fails.
     - low
     - The fault exchanges W and L on every R_f unit; it comes with the model. R_f has since become
       six poly units a side (design notes, crossed corners), and the exchange applies to them alike.
     - The ``[[fault]]`` ``tests/faults/ocl_rf_wl.patch`` must fail ``eye_long_model``: with every
       unit at about 0.7 Ω the offset loop crosses over at 39.3 MHz (``ocl_loop`` within the
       ``model`` bench, tt) and the model's long eye reads −168.9 % (the fault run of
       ``signoff run signoff/rxafe.toml`` on commit 1958101).
   * - O4
     - Two feedback loops that the change adds have no stability figure: the fast-acquisition mode
       after EN (crossover 2.6–4.9 MHz, 39–78° by hand depending on the integrator's load) and the
       integrator's common-mode loop, whose sense runs through distributed triode pfets.
     - low
     - Both loops get their own bench and row.
     - ``ocl_fast`` and ``ocl_cm`` (``rxmeas/loopbench.py``) with rows
       ``offset_loop_fast_stability`` and ``offset_loop_cm_stability`` (at least 45°) at every corner.
   * - S1
     - Sensitivity from the model reads 4–8 times too good: Gaussian noise of σ = irn on each of
       32 samples a UI is white to 16 GHz while the chain passes about 1.1 GHz, so the model's
       output noise is 0.26 of the transistors'; Q taken after a tanh limiter reads 2.2 times high.
     - medium
     - Noise per sample σ = irn·√((f_s/2)/ENBW) of the model's own linear path; the model prints
       its output rms beside the ``noise`` bench's; Q on the linear signal before the first limiter.
     - The ``model`` bench (tt): own row ``model_noise`` (model output rms within 10 % of the
       ``noise`` deck's), ``sens_uapp`` taken on ``fe_out`` beside ``sens_tr_uapp`` = 2 · 7.03 · irn;
       the model's noise arithmetic in ``tests/test_model.py``.
   * - S2
     - The model adds the input pole of R_s + R_in on 0.95 pF to a TIA fit taken with the
       photodiode model attached, so the pole counts twice and the model's bandwidth at tt falls
       from 975 MHz to 845–925 MHz.
     - medium
     - One fitted transfer function from photodiode current to TIA output, taken with the
       photodiode model and one LA stage attached; no separate input pole.
     - The ``model`` bench (tt): the front end is fitted in place (``bench/model/chain.sp``, the
       offset loop open above DC), and the own rows ``model_linear`` (opening in mV within 10 %) and
       ``model_linear_dj`` (DJ within 0.05 UI); the fit in ``tests/test_fit.py`` and
       ``tests/test_modelbench.py``.
   * - S3
     - The linear comparison at a few µA pp is already in compression: limiting starts near
       4.4 µA pp at tt, and at 2–3 µA pp one tanh stage compresses by 6–13 %.
     - low
     - Compare at an amplitude that keeps the output under a quarter of its limited swing (about
       1 µA pp at tt).
     - The same rows, at 1 µA pp; the bench prints ``lin_swing_ratio``, the transistor output's
       swing there over its limited swing.
   * - S4
     - The offset budget's mean-current line used the 90 dBΩ floor; with the chain's 180 kΩ at tt,
       10 µA leaves 3.6 mV at a loop gain of 54 dB and the budget sums to 8.7 mV against its own
       6 mV.
     - low
     - The line at its true value. The loop gain as built is 60.9–75.3 dB (``ocl_loop``, schematic)
       and the offset is judged under mismatch at every locked corner, not only at tt.
     - ``offset`` (locked, 30 samples at tt) and the own row ``offset_corners`` (10 samples at each
       locked corner); ``ocl_loop`` prints ``t0_db``.
   * - S5
     - A one-row ABBA pair is symmetric about its own centre and maps each half onto itself, so it
       cannot also mirror the P half onto the N half: INP and INN would get unequal routes.
     - low
     - Two-dimensional common centroid (A B over B A) for every MOS pair, resistor pairs
       cross-coupled over two rows with dummies, the halves mirrored about one axis.
     - LVS of ``signoff/tia.toml``; ``tia_ac`` prints the extracted capacitance of INP and of INN,
       with the own row ``tia_cin_match`` (equal within 2 %).
   * - E1
     - Light off at the operating point: the offset loop's correction stays, N2 carries the 10 µA
       mean times the gain to it (130–270 mV) and loses it only with the loop's 1.1–2.5 µs time
       constant, so a DC-coupled rectifier keeps LOS low for 1.8–4.1 µs (about 6 µs at tt, where
       the buffer stays clipped) against the 1 µs assert time. EN rising at the 10 µA mean gives the
       same DC for 0.8–5.5 µs and a false deassert.
     - high
     - A coupling high-pass of 30–100 ns in the ``los`` block ahead of its rectifier; LOS held high
       from EN rising until the offset loop's fast acquisition is over; the assert time taken at
       light off too.
     - The chain deck ``los_light_off`` with the own row ``los_light_off_time`` (assert time at
       light off at most 0.5 µs at every locked corner); the ``startup`` deck reads LOS through EN
       rising at the 10 µA mean, with the own row ``los_startup`` (LOS never falls:
       ``startup.los_falls`` = 0).
   * - E2
     - No threshold pair holds: the 1.2 µA pp reading at ss_cold and the 5 µA pp reading at
       ff_cold, noise added in power, are 5.1 dB apart; LA3's input offset, which the offset loop
       leaves at N2 (σ 4.7 mV), takes all but 1.1 dB after a 2 dB hysteresis; a rectifier sized for
       5 fF on N2 (at most 0.9 µm², σ at least 8.1 mV) then reads 1.2 µA pp above 5 µA pp.
     - high
     - A small preamplifier on N2 within the 5 fF, the coupling after it so that both offsets are
       blocked, and a rectifier and replica of at least 20 µm² a device.
     - The ``los_block`` bench under 30 fixed-seed mismatch samples at tt, own row
       ``los_hysteresis_mismatch`` (hysteresis 2–6 dB in every sample), and at every locked corner
       (``los_hysteresis``); the chain's 1.2 and 5 µA pp decks under three fixed-seed samples at
       ss_cold and ff_cold, ``make los-mismatch``, results in ``doc/los_mismatch.md``, failures too.
   * - E3
     - A pfet switch for the rate capacitor: at 1.37 V on LA1's outputs it has 0.2–0.3 V of
       overdrive, needs about 66 µm for 125 Ω and brings 17 fF a terminal against the 4 fF off
       budget; and 200 Ω moves the 40 fF pole by 13–15 %, not at most 10 %.
     - medium
     - The capacitor split in two, its inner plates held near VSS through a high-value path and
       joined by an nfet_01v8_lvt switch; on resistance at most 125 Ω (71–123 Ω as built). The
       off budget is not met: 6.9–9.2 fF a side, on the pending list with the three designs tried
       (design notes, Rate setting).
     - ``bench/blocks/ratesel_ac.sp`` prints the on resistance and the on and off capacitance a
       side; the ``rate_ac`` bench prints both settings' bandwidths (``bw_low_mhz``, ``bw_high_mhz``); the
       1 Gb/s setting's locked rows, and the own rows ``rate_bandwidth``, ``rate_noise``,
       ``rate_peaking``, ``rate_function``, ``rate_eye`` and ``rate_jitter``, at every locked corner.
   * - E4
     - One chain deck for every LOS event runs at least 2.1 µs: about 25 minutes alone and 50 in CI
       at the eye's cost of 0.72 s a simulated ns.
     - medium
     - One deck an event (``los_deassert``, ``los_assert``, ``los_light_off``), each from its own
       operating point with a 0.6 µs window, in which a LOS that does not move prints a failing
       1000 µs, and with a time-step cap of its own; EN rising read in the ``startup`` deck.
     - The three decks and ``startup`` in every signoff run; the CI time on a clean clone recorded in
       the README (budget 30 minutes on 8 cores).
   * - E5
     - With RATE's phase swapped the capacitor stays in at RATE high: the bandwidth reads 867, 874,
       1007 and 1203 MHz, so the 875 MHz row fails only at the slow corners, by 8 and 1 MHz, and
       RATE low passes every locked row.
     - low
     - A row on the ratio of the two settings' bandwidths, at least 1.1 at every corner (1.19 expected
       at tt).
     - Own row ``rate_ratio`` (``rate_ac.bw_ratio`` at least 1.1 at every locked corner); the
       ``[[fault]]`` ``tests/faults/ratesel_phase.patch`` must fail it.
   * - F1
     - R_f is 4,650 µm of 0.35 µm poly a side. The kit's combined ``res_high_po`` model carries its
       body capacitance by area only and Magic extracts no resistor body, while the kit's discrete
       model adds 5.04e-11 F/m an edge: about 0.47 pF a side more. With it the offset loop reads
       66.4° at ss_cold (83.1° without) and the chain peaks by 2.54 dB at ss_cold and 1.26 dB at
       tt, so ``chain_peaking`` fails, while no bench carried it.
     - high
     - Every resistor of width 1.41 µm or less in the schematics carries its sidewall as capacitors
       at the terminals of each unit, (l + w) · csw at each, csw following the kit's cap-corner
       factor onto 4.67–5.41e-11 F/m. R_f is halved to 2.32 MΩ (24 units of 96 µm a side, a
       quarter of the line's RC) and C_f is 34.2 pF a side. The drawn half (the project's own
       extraction adding the same estimate to Magic's netlist) is not built yet: the drawn TIA's
       five 1.41 µm bias resistors are on the pending list.
     - ``ocl_loop``, ``ocl_fast``, ``ac`` and ``rate_ac`` at the four locked corners before and
       after, in the design notes (Offset loop: sidewall, correction range and drawable sizes):
       84.5–88.3° and 0.27–0.77 dB of peaking with the sidewall in; every chain row in the
       signoff run of ``signoff/rxafe.toml`` with the sidewall in the schematics.
   * - F3
     - The centring rule (every LOS level 1 dB inside 1.2–5 µA pp on noiseless ramps) breaks the
       noisy case: the chain's noise, added in power, already takes most of the margin at 1.2 µA pp
       at ss_cold and at 5 µA pp at ff_cold, and no noiseless transient shows it.
     - high
     - The rule is withdrawn and the levels stay where they are. Each level's margin is judged with
       the chain's noise at N2 added in power: ``bench/noise_n2.sp`` runs ``.noise`` with the
       output at N2, weights it by the detector's own transfer from N2 to its rectifier and refers
       it to the input by the power gain of 1 Gb/s NRZ (``rxmeas/noisen2.py``); a level A without
       noise is reached at 2·√((A/2)² − σ²) with it.
     - ``make los-thresholds`` prints each level with and without the noise term and the margin at
       both ends of the window at every locked corner (``doc/los_thresholds.md``, run L2).
   * - F4
     - The block bench's ramp lag reads as hysteresis (0.15 dB a level), and cutting the bench's
       3,380 s of CPU by a faster ramp would add 0.45–0.7 dB, so the 2 dB floor would pass a
       detector with about 1.5 dB.
     - medium
     - The ramp rate is kept (0.005 dB/ns) and the span narrowed: it starts at 41 mV pp scaled with
       the absolute temperature (the weak-inversion rectifier's levels follow it), rises 6.8 dB,
       holds 20 ns and falls back, 2.87 µs of simulated time against 6.7 µs.
     - The ramp four times slower at tt and ss_hot moved every level by at most 0.09 dB (design
       notes, Loss-of-signal detector); 30 samples at tt all decided, hysteresis 2.89–3.38 dB; the
       bench's CPU time in the clean-clone CI run C3, 2,345 s over its 38 runs: over the 1,700 s
       budget, on the pending list (README).
   * - F5
     - C_f is 4 × 35 × 35 µm of MIM a side and the kit's generator draws at most 30 × 30 µm, so drawn
       as planned C_f comes out 26 % low and LVS fails; R_f and the detector's loads are longer
       than 100 µm and several resistors are 1 µm wide, a width the generator does not draw.
     - medium
     - The schematics move to drawable sizes first: every resistor at one of the five widths, every
       resistor over 100 µm as series units of one length of at most 100 µm, C_f as 19 MIM units of
       29.85 µm a side, each re-verified at tt.
     - ``ocl_loop``, ``ac`` and ``rate_ac`` on the resized schematic (design notes), the
       correction range on ``bench/blocks/ocl_range.sp`` (own row ``offset_correction_budget``),
       and every chain row in the signoff run of ``signoff/rxafe.toml``.
