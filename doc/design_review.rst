==========================
Helvo design review record
==========================

1. Findings
===========

The plan was reviewed against the specification and its locked limits before any design work, by working concrete
cases through it. No simulation was run for the review. Each finding is listed below with its failing case, its
severity, the fix taken into the design, and the test or run that covers it now. "Not built yet" means that the
covering test belongs to a part that is still on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - A decision registered on the next rising edge gives one cycle of loop latency, so the bang-bang cycle has
       period 6 and 3 fine steps of amplitude (22.5 ps pp), 35 ps with the delta-sigma and the dead zone.
     - The decision is taken and the new code loaded on the falling edge of the reference. The proportional path
       is its own half-weight unit.
     - Row ``limit_cycle`` on the ten-cycle run of the whole top on transistors (``make loop-top``, outside CI,
       pending: its last run at tt slewed 218.85 ps because the transistor DCO ran 900 ppm faster than the gain
       runs that placed its start, design notes, section 2). The loop model prints the limit cycle and the run-length histogram. Its case with one cycle of
       added latency gives 12.75 ps pp in runs of 6, against 5.25 ps in runs of 2 without it. That is the larger
       cycle the finding predicts, but not its exact pattern of runs of 3 (design notes, section 3).
   * - R2
     - serious
     - A stale detector state and the restart offset make the search end one to three codes high.
     - ``div_run`` clears the detector. The search frame is 28 samples, decided on the last 4 or on 4 early
       agreeing decisions. A bit read late through its frame stays unproven until a faster trial proves it, and
       the end code is tested again over up to 64 samples (design notes 1.93).
     - Logic bench (``benches/logic.sh``, closed around the loop model on the tt DCO table), case
       ``search_trials``: trials 0.25 to 2 and 20 coarse steps fast and slow at 8 start phases; every frame
       between 0.5 and 1 step off decides right (design notes, section 7). Row ``lock_time`` at ss on the model
       bench.
   * - R3
     - serious
     - The fixed-code frequency spread over resistor corner and temperature reaches 2.7 to 3.9 at the crossings,
       so four bands miss 720 MHz.
     - A 3-bit band field gives about 6.2:1. The DCO rows run at -40 and 125 °C at every corner.
     - ``dco`` bench, rows ``dco_fmin``, ``dco_fmax``, ``dco_overlap`` at both temperatures. The crossing runs
       (``make crossings``, design notes, section 6) found the band 3 to 4 gap at 125 °C with low resistance and the
       bias start-up leak at −40 °C with high resistance, both mended (notes 1.85 and 1.86).
   * - R4
     - serious
     - Carries at fixed thresholds with a nominal ratio make the loop hop across a wide coarse step and raise
       ``lost``.
     - Coarse step of 16 fine units, tracking carry window of 28, carry ratio corrected after each carry, carries
       across band edges, ``lost`` only at the ends of the whole word.
     - The ``dco`` bench prints the largest and smallest coarse step in fine units at each corner. Logic bench
       cases ``ramp_plus4``, ``ramp_minus4`` and ``ramp_band_edge``: −40 to 125 °C and back with steps 4 units long
       or short, three carries each way, ``lost`` low, the learned carry ratio within 2 units of the step. The
       ramps assume a bias with temperature correction and none crosses a band edge, since the band is held once
       locked (design notes 1.74, pending ``carry_ratio`` and ``bias_temperature``).
   * - R5
     - serious
     - A change to the fallback mode jumped the multiplexer to phase 0 and let a runt reach the even divider.
     - The fallback is a second even divider on phase 0 behind the glitch-free clock switch.
     - Whole divider sweep (``make divider-sweep``, outside CI), eight mode changes inside
       ``divider.min_period_eighths``. At tt the rotator stood at positions 0, 3, 4, 6 and 7 at those changes, so
       the changes are not yet aimed at the four boundary phases. CI's ``ratio_change`` runs the changes between
       3 and 11 only.
   * - R6
     - serious
     - An 8-bit ratio word crossing from the reference domain could be taken mid-change (ratio 7 to 6 read as 3).
     - Four static decoded words are selected by ``level`` inside the even divider, once per output cycle on the
       output clock. Reverse steps are clamped to keep a half period at 12 eighths or more.
     - Whole divider sweep (``make divider-sweep``, outside CI), level changes that fell in all eight eighths of
       the output cycle at tt, inside ``divider.min_period_eighths``. Logic bench case ``refused_write``: writes
       to the entry in use or used 2 cycles before are refused and flagged.
   * - R7
     - moderate
     - Comparing settling times resolves only one limit-cycle period.
     - Compare the slew time from a 500 ps phase error to the first change of the decision.
     - Row ``model_agreement`` from the slew run (``make loop-slew``, outside CI at 34 CPU-minutes a corner): at tt
       11.82 cycles on transistors against 17.00 in the model, fed with the corner's DCO figures (43.9 %, pending).
       Less the transistor DCO's 530 ppm offset the per-cycle slews agree within about 3 ps (design notes,
       section 2).
   * - R8
     - moderate
     - A run of 16 equal decisions raised ``lost`` during a phase step and after start-up.
     - Loss of lock is armed after lock only, on a run of 64.
     - Logic bench cases ``phase_step`` (a 500 ps step after lock, ``lost`` stays low, which needed a return to
       the acquisition gear on runs over 24, design notes 1.70), ``stopped_reference`` and ``frequency_jump``
       (``lost`` rises and stays up until the status read).
   * - R9
     - moderate
     - Ratio changes only between 3 and 11 never change the step pattern.
     - Changes also between 3 and 4.25, 11 and 7.75, 4.25 and 10.75.
     - Whole divider sweep (``make divider-sweep``, outside CI), inside ``divider.min_period_eighths``. At tt five
       forward-step settings after a fallback setting read wrong there (design notes 1.60).
   * - R10
     - moderate
     - At ratios 4, 6 and 8 both modes switch no phase, so the switching relation cannot be seen.
     - The mismatch bench adds ratios with switching.
     - Not built yet (mismatch bench, stretch row ``switching_relation``).
   * - R11
     - moderate
     - The transistor loop had too little CPU time for its rows.
     - One settling from a 500 ps preset error, about 80 reference cycles.
     - ``loop`` bench prints its own run time ``loop.run_s`` at each corner.

2. Review of the first loop
===========================

The first landed loop was reviewed by reading its netlists, benches and lock transient, with two short single-block
transients and a discrete-time model of the fine loop, and its CI run was timed on a clean clone. The findings are
listed below with the fix taken and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R12
     - serious
     - The phase-0 buffer also drove the feedback and fallback dividers, so the rising-edge spacings read 107 to
       306 ps at tt (49.7 ps rms), while every bench loaded each phase with 7.4 fF.
     - Each phase buffer has two stages, the first sized for matching. The dividers have their own buffer
       (``pdiv``) on the phase-0 buffer's first stage, with loaded dummies on the other seven. Every bench loads
       the phases with their real next stages (``benches/lib/phase_load.spice``).
     - ``phases`` bench, row ``phase_spacing`` (20 mismatch samples at tt, design notes, section 4); ``dco``,
       ``divider`` and ``loop`` benches with the real loads.
   * - R13
     - serious
     - The acquisition gear ended on sign changes with the tracking integral, so presets 4 to 16 fine units off
       took 119 to 1,955 cycles, and the ff loop ended 2,569 ppm away.
     - Acquisition Kp of 4 fine units plus the half unit and Ki of 1/4 unit a decision. Tracking starts after 48
       decisions with no run over 6, with the integral kept (a count from the first sign change failed, design
       notes 1.30), and the gear runs again after each carry.
     - Loop model cases with presets 0, 4, 8 and 16 units off (``make model-test`` and ``build/bin/helvo_model``);
       ``loop`` bench, rows ``lock_typical`` and ``lock_corners``; model bench, row ``lock_time`` at ss.
   * - R14
     - serious
     - DAC units in weak inversion matched to about 20 %, giving σ ≈ 6.5 fine units on the major carry, and the
       5,300-unit bias diode took 140 to 440 ns to start.
     - Units out of weak inversion on three gate lines (coarse, fine, base), the base from its own mirror, the
       mirror into the ring lowered from 16 to 4, every unit steered between the sum and a dump node.
     - ``dco`` bench (``bias_start_ns``, ``dac_settle_ns``, coarse steps, row ``dco_overlap``); ``make
       phases-steps`` runs the ``phases`` bench with each sample's full DAC table and prints the widest and
       narrowest coarse step at every mismatch sample (``benches/dco/steps.sh``), outside CI (design notes 1.89).
   * - R15
     - serious
     - The loop's figures came from the last 20 of 64 cycles, where the integral was still draining.
     - Figures come from 20 cycles that start after the logic's lock detector asserts lock, and a run that ends
       without lock fails. The preset comes from the DCO gain measured at the corner with the real loads.
     - ``loop`` bench, rows ``lock_typical`` and ``lock_corners``.
   * - R16
     - serious
     - CI took 87 minutes on eight cores and 538 CPU-minutes.
     - The DCO bench takes its figures from a DC table of every code and a few transients. The loop bench follows
       the specification's split, and its ten-cycle run of the whole top (45 CPU-minutes at tt) is a make target
       outside CI for now. The divider bench runs the changes between ratios 3 and 11 in CI and the whole 41-setting
       sweep as a make target. The detector and feedback divider characterisation run on their own configuration
       outside CI.
     - ``.ci/run`` prints its CPU and wall time, and every bench prints ``run_s``. The slew run (34 CPU-minutes),
       the whole-top run (54) and the phases bench's coarse steps (``make phases-steps``, 75) stay outside CI as
       make targets. The phases, loop and divider benches aim their DCO transients from a sparse DC sweep of 80
       codes (design notes 1.89), and ``make check`` runs at most six sign-off jobs.
   * - R17
     - moderate
     - Five statements of the landed documents were untrue or unsupported.
     - Corrected in the README, the pending list and the design notes.
     - Read against the runs named beside each figure.

3. Second review cases
======================

A second reading of the plan against the specification gave the four cases below. Nothing was simulated for them.
Each is listed with what the design does about it now and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - Locked at −40 °C and heated to 125 °C, the ring drifts by 1.5 to 2.2 at a fixed code while one band spans
       1.31, so the loop must carry across a band edge. The carry uses a band ratio that the search never
       measures, and a 1 % ratio error is about 33 fine steps, enough to slip a cycle.
     - The band-edge carry is not built. Its rule is recorded with the carry part on the pending list: the band is
       held once locked, the temperature correction in the bias is made binding, and the coarse range is widened
       until one band covers the rest of the drift both ways.
     - Logic bench ramps from −40 to 125 °C and back (R4), on a drift that assumes the bias's temperature
       correction; the correction itself is not built (pending ``bias_temperature``).
   * - C2
     - During the coarse search the DCO can reach 1,170 MHz. The rotator and the router clock run unprotected
       there, a missed step can leave a one-hot ring with no bit or two bits set, and nothing re-initialises it.
     - ``helvo_ctrl`` has an ``out_run`` output, which rises on lock. While it is low the rotator is held at
       position 0 and the router clock is held low, in ``helvo_rdiv``.
     - The ``divider`` bench starts from ``out_run`` low. The release on lock is in the logic; no bench yet runs a
       search with the rotating divider in the deck.
   * - C3
     - Successive approximation leaves a frequency error of up to 16 fine steps, which the acquisition gear takes
       512 cycles to remove, so cold-start lock can exceed 20 µs. One model run at one target hides it.
     - The acquisition gear is now Kp 4 units and Ki 1/4 unit a decision (R13). The worst lock time over targets
       spread across one coarse step and start phases across one DCO period is a rule of the model bench.
     - Loop model sweeps of ±16 units and ±1000 ps lock within 310 cycles (design notes, section 3). The model
       bench's cold start (``helvo_model lock``, 16 targets across a coarse step and 8 start phases on the
       corner's DCO table) gives the worst lock of row ``lock_time`` at ss, 16.56 µs after the search's re-test of
       its end code and the integral's midpoint start (design notes 1.93 and 1.94).
   * - C4
     - A coarse step of 26 fine units, which the plan allowed, makes the carry land 10 units off, so the loop
       hunts between two coarse codes and sets ``lost``.
     - Every coarse step must lie between 12 and 20 fine units. The ``dco`` bench prints the largest and the
       smallest step from its DC table at each corner and temperature (13.4 to 18.1 units), and the ``phases``
       bench prints them at each of its 20 mismatch samples (13.35 to 18.72 units). The model case that carries
       across the worst step is not built yet.
     - ``dco`` bench, figures ``dco.coarse_step_max_fine`` and ``dco.coarse_step_min_fine``; ``phases`` bench,
       figures ``phases.coarse_step_max_fine`` and ``phases.coarse_step_min_fine``. The model case is pending
       under ``model``.

4. Review of the second landing
===============================

The second landing and the first drawing of the ring were reviewed by reading the netlists, the layout script, the
logic, the model and the benches, with short runs of the ring start deck, DC operating points of the bias, DACs and
tune path, and the model with the ring's noise and temperature ramps. The findings are listed below with the fix taken
and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R18
     - serious
     - The first drawing's ring ran at 0.42 to 0.46 of its schematic, with 33 to 34 fF of wire on every node and
       antiphase partners on adjacent metal-3 rows, and the top code could not reach 720 MHz once extracted.
     - The ring is redrawn as four identical stage cores turned about a centre, with 17.4 µm of routed wire and 5.3 to
       5.6 fF a node, partners 1.2 µm apart, 2,116 µm² in all (design notes 1.97 to 1.99). The top code's current is
       raised by the new bias, and the ring's starve devices and the tune diodes are twice as wide.
     - ``signoff/helvo.toml`` simulates the extracted ring in every bench (CI run of 0d822d9). Its ``dco`` bench
       reads ``fmax_margin_pct`` of 11.0 % at ss, 125 °C, and its ``phases`` bench 2.99 to 6.86 ps rms over the 20
       mismatch samples, with each core's first stages joined by a latch pair (design notes 1.115 and 1.121).
       ``ring`` bench of ``signoff/dco_ring.toml``: the extracted ring runs at 0.79 and 0.81 of the schematic's
       frequency at tt, −40 and 125 °C (600 µA).
   * - R19
     - serious
     - The beta multiplier's current rose 1.50 to 1.55 times from −40 to 125 °C, more than one band.
     - A threshold-referenced current, which falls as the chip warms, is summed with the multiplier's, whose resistor
       is n+ diffusion and poly in series (design notes 1.100 to 1.104). The logic moves bands while locked.
     - ``dco`` bench, figure ``drift_pct`` at band 4, coarse 32, fine 16: −0.3 to −3.6 % against 27 °C at tt, ss
       and ff, both temperatures (extracted ring, CI run of 0d822d9).
       Logic bench cases ``ramp_tt``, ``ramp_ss`` and ``ramp_ff`` cross band edges at that drift (design notes 1.124).
   * - R20
     - serious
     - The tune block's enable switch dropped 0.31 V at the top code, so the DAC units left saturation and the coarse
       step fell to 6.8 fine units in band 7 at ss, 125 °C with low resistance.
     - The switch is gone, the coarse switches carry one unit a 0.21 µm, and the base has a cascode (design notes
       1.105 to 1.107).
     - ``dco`` bench, figure ``isum_top_v`` (0.706 V or more on the extracted ring in the CI run, 0.633 V at the ``ss_low_rc`` crossing), and the crossing runs of the
       ``dco`` bench on the extracted ring (design notes, section 6).
   * - R21
     - serious
     - With the ring's noise the lock rule of runs no longer than 6 asserted after a median of 317 µs.
     - The lock rule takes 64 tracking decisions whose signs sum within ±8, the integral inside one fine step and no
       carry or band move among them; a run of 64 equal decisions stays for loss of lock (``rtl/helvo_ctrl.sv``).
     - ``model`` bench: ``lock_time`` with the DCO's noise on (128 cold starts, all locked at tt, design notes 1.125);
       logic bench cases ``cold_noise_n18`` and ``cold_noise_n12``.
   * - R22
     - serious
     - A tracking step of half a fine unit lets the ring's random walk outrun the loop.
     - A ``kp_track`` register of whole fine steps (one at reset) drives the tracking step, and the delta-sigma dithers
       half steps through the half-weight unit.
     - ``model`` bench at tt: ``jitter`` with the DCO's noise (5.15 ps in the CI run of 3bdac30, estimate) and the
       +3 and +6 dB figures (8.97 and 18.13 ps, over the plan's margin, pending ``jitter_ring``); the model's tests
       of the half-step dither.
   * - R23
     - serious
     - ``limit_cycle``, ``power`` and ``model_agreement`` have no CI figure.
     - The loop bench aims at the lock code from a sparse DC sweep and one or two transients, measures the DCO's gain
       in the loop core deck itself with the logic held, runs the loop core on transistors (extracted ring, logic
       through d_cosim, ``set xtrtol=7``) from the settling run's codes, logic state and phase, and at tt runs the
       whole top open loop at the 720 MHz code with the rotating divider at ratio 3.
     - ``loop`` bench at tt, ss and ff: ``limit_cycle_pp_ps`` over the first eight locked cycles (14.02, 10.96 and
       4.71 ps in the CI run of 3bdac30, design notes 1.132), ``power_mw`` at tt (11.47 mW); ``make loop-fine``
       checks the limit cycle at a 9.1 ps step and has not been run on the quiet DCO (pending ``loop_fine``).
   * - R24
     - moderate
     - The model takes only the fine gain and coarse step from its corner, and N above 18 is not refused.
     - The model bench measures the DAC settling at the locked code, the detector's dead zone and offset and the
       proportional weight at its corner (design notes 1.123). N above 18 is refused and flagged in STATUS bit 3, and
       ``jump_8`` checks what it prints. With one cycle of added latency the model's tests expect runs of 4 with the
       integral held and runs of 6 with an integral of 1/8 step a decision, and both hold; the standard
       ``latency_1`` case at the reset integral gain of 1/32 reads runs of 4, with a few of 5.
     - ``model`` bench figures ``prop_weight_units``, ``dac_delay_ns``, ``dead_zone_ps``, ``offset_ps`` and
       ``lock_time`` at ss; logic bench cases ``n_refused`` and ``jump_8``; the fault ``n_range_off_by_one``; the
       model's tests ``runs of 4 with latency, proportional alone`` and ``runs of 6 with latency and an integral of
       1/8`` (``make test``).
   * - R25
     - serious
     - The limit cycle depends on the integral's fraction when the delta-sigma dithers whole steps, and on 25 to 33 ns
       of DAC settling at 125 °C.
     - The delta-sigma dithers half steps and ``kp_track`` moves whole steps; the fine code settles in 0.6 to 1.2 ns at
       both temperatures at every corner (design notes 1.107, 1.108 and 1.125).
     - ``dco`` bench figures ``fine_settle_ns`` and ``dac_settle_ns``; ``model`` bench figures ``fraction_02`` to
       ``fraction_98`` and ``limit_cycle_worst_pp_ps`` (eleven integral fractions, two near an integer).
   * - R26
     - serious
     - A band move at a band ratio 1 % off gives a run of 1,198 equal decisions and sets ``lost``.
     - Band moves while locked: at coarse 0 or 63 the code moves to the overlapping code of the next band, by the
       nominal band ratio and then by the ratio learned after each move, with ``lock`` dropped and ``out_run`` high; at
       either end of the range the logic searches again and raises ``cal_fail`` if that fails.
     - logic bench cases ``ramp_tt``, ``ramp_ss`` and ``ramp_ff`` at the dco bench's measured drift and ``ramp_2040``
       and ``ramp_3000``, each next to a band edge with the band ratio 1 % off and ``lost`` checked low (design notes
       1.124); ``range_end``.
   * - R27
     - serious
     - The acquisition gains are too weak at ss, where a fine step is 125 ppm.
     - The acquisition gear uses a proportional step of 8 fine units and an integral gain of one half at reset, which
       meet the ss cold start and stay stable at tt and ff.
     - ``model`` bench ``lock_time`` at ss (128 targets and start phases, with the DCO's noise estimated at ss,
       design notes 1.126), and the cold starts of the logic bench.
   * - R28
     - serious
     - A top code sized for 792 MHz at ss and −40 °C reaches only 716.6 MHz at 125 °C with a bias lawfully 5 % off
       each way.
     - The top code reaches 792 MHz at ss and 1.71 V at both temperatures, and the bottom code 436 MHz at ff and
       1.89 V at both, on the extracted ring.
     - ``dco`` bench, figures ``fmax_margin_pct`` (11.0 % at ss, 125 °C: 799.2 MHz) and ``fmin_margin_pct``
       (19.7 % at ff, 125 °C: 385.3 MHz), extracted ring (CI run of 0d822d9).
   * - R29
     - serious
     - A slew-time comparison needs far more than ten transistor cycles.
     - A 100 ps phase step of the reference after the locked cycles, and the next six cycles compared cycle by
       cycle with the model started from the same codes, phase and delta-sigma state.
     - ``loop`` bench at tt, ss and ff: ``model_error_pct`` (``stepagree`` of the measurement tool), 5.32, 16.16
       and 17.54 % in the CI run of 3bdac30.
   * - R30
     - serious
     - The divider's first edge after a release came one or two DCO periods early, so slow trials read fast.
     - Reset state of a divided edge (design notes 1.135).
     - ``fbdiv`` rows ``first_edge_count`` and ``first_edge_late``; ``model`` bench ``lock_time`` at ss.
   * - R31
     - moderate
     - A fall of ``out_run`` while the router clock was high cut that high time to 2.0 eighths.
     - The switch takes ``out_run`` on its clocks' falling edges (design notes 1.136).
     - ``divider`` bench stop run: rows ``stop_high``, ``stop_low`` and ``stop_ends_high``.
