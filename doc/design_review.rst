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
     - ``loop`` bench, figure ``loop.limit_cycle_pp_ps`` (row ``limit_cycle``, transistors, every corner). The
       model case with one cycle of latency is not built yet.
   * - R2
     - serious
     - A stale detector state and the restart offset make the search end one to three codes high.
     - ``div_run`` clears the detector. The search frame is 28 samples, decided on the last 4.
     - Not built yet (coarse search, logic bench, ``lock_time``).
   * - R3
     - serious
     - The fixed-code frequency spread over resistor corner and temperature reaches 2.7 to 3.9 at the crossings,
       so four bands miss 720 MHz.
     - A 3-bit band field gives about 6.2:1. The DCO rows run at -40 and 125 °C at every corner.
     - ``dco`` bench, rows ``dco_fmin``, ``dco_fmax``, ``dco_overlap`` at both temperatures. The crossing runs
       are not recorded yet.
   * - R4
     - serious
     - Carries at fixed thresholds with a nominal ratio make the loop hop across a wide coarse step and raise
       ``lost``.
     - Coarse step of 16 fine units, tracking carry window of 28, carry ratio corrected after each carry, carries
       across band edges, ``lost`` only at the ends of the whole word.
     - The ``dco`` bench prints the largest and smallest coarse step in fine units at each corner. The ratio
       correction, the band-edge carry and the temperature-ramp model case are not built yet.
   * - R5
     - serious
     - A change to the fallback mode jumped the multiplexer to phase 0 and let a runt reach the even divider.
     - The fallback is a second even divider on phase 0 behind the glitch-free clock switch.
     - ``divider`` bench, mode changes at each of the four boundary phases, inside ``divider.min_period_eighths``
       (row ``ratio_change``).
   * - R6
     - serious
     - An 8-bit ratio word crossing from the reference domain could be taken mid-change (ratio 7 to 6 read as 3).
     - Four static decoded words are selected by ``level`` inside the even divider, once per output cycle on the
       output clock. Reverse steps are clamped to keep a half period at 12 eighths or more.
     - ``divider`` bench, level changes at eight phases of the output cycle, inside
       ``divider.min_period_eighths``. The refused-write case of the logic bench is not built yet.
   * - R7
     - moderate
     - Comparing settling times resolves only one limit-cycle period.
     - Compare the slew time from a 500 ps phase error to the first change of the decision.
     - Not built yet (model, row ``model_agreement``).
   * - R8
     - moderate
     - A run of 16 equal decisions raised ``lost`` during a phase step and after start-up.
     - Loss of lock is armed after lock only, on a run of 64.
     - Not built yet (lock detector, logic bench).
   * - R9
     - moderate
     - Ratio changes only between 3 and 11 never change the step pattern.
     - Changes also between 3 and 4.25, 11 and 7.75, 4.25 and 10.75.
     - ``divider`` bench, inside ``divider.min_period_eighths`` (row ``ratio_change``).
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
