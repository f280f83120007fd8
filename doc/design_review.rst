Design review
=============

The plan was reviewed once before any circuit was drawn, by reviewers who
had only the specification and the plan. They worked concrete cases by hand
and reported faults they could show. The first circuit was then reviewed
by a reviewer who had no part in it, from the specification, the plan, the
netlists and the logs and raw files of a clean-clone sign-off run (R10 to
R17). The table keeps each finding, what we changed and what now covers
it. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With every capacitor on the primary, zeta falls to about 0.1 and A0
       to 1.4, so the upper pair adds little and the loop gain at ss_hot,
       code 15 lands between 1.7 and 2.7 against 2.5.
     - Serious
     - The tank is treated as the two-port of Babaie et al., section II-E,
       eqs. (11) to (14). The bank is split between primary and secondary
       with a quarter of each bit's primary step on the secondary, a fixed
       MIM sets C2, and the gates on each secondary end stay under
       0.25 pF.
     - loopgain bench: gain_min and a0_min at every code, rows
       loop_gain at ss_cold and ss_hot.
   * - R2
     - The kit's MIM model moves its edge term as well as its area term,
       so a 5 um unit moves by +15.5 % and -14.2 %. Code 15 at ff lands
       above 2.40 GHz and code 0 at ss below 2.48 GHz.
     - Serious
     - Unit sizes come from the kit formula and the tt span is 2.21 to
       2.68 GHz.
     - range bench at every corner, rows coarse_low and coarse_high.
   * - R3
     - A bank switch with gate, drain and source all at vdd never turns
       on, so code 15 runs at the code 0 frequency.
     - Serious
     - Switch drain and source are biased through res_high_po from the
       complement of the gate drive.
     - typ bench: vgs_on_min_v at code 15 and the code walk
       (f_code00_ghz to f_code15_ghz).
   * - R4
     - A fast start that overshoots vb reads as amplitude in the
       detector, so ready rises while the tank is at microvolts.
     - Serious
     - vb approaches from below, the fast path stops short of the final
       value and vb is held at vss in sleep.
     - startup bench: vb_overshoot_mv and detector_margin_mv; typ bench:
       t_ready2_ns after 20 ns of sleep.
   * - R5
     - A nonlinear capacitance driven by V cos(phi) presents C[0] - C[2],
       and the harmonic shift of the square tank current was missing, so
       the frequency model would miss 0.5 % at code 15 on ss.
     - Serious
     - The model weights each device capacitance by C[0] - C[2] over the
       steady cycle and adds the Groszkowski shift.
     - The model is not built yet. The row model_agreement stands in
       signoff/pending and is covered when the model lands.
   * - R6
     - The every-corner function rows ran code 15 only, while the PA
       driver's half period is shortest at code 0.
     - Minor
     - startup switches to code 0 after ready and reports the worse
       driver swing.
     - startup bench, driver_swing_pct.
   * - R7
     - The stress and noise budgets did not follow from the plan's own
       inputs.
     - Minor
     - stress runs code 0 as well as code 15 and prints the tank
       amplitude.
     - stress bench (vmax_pair_v, swing_mv). The noise figures wait for
       the model.
   * - R8
     - Data-step windows opened while the bank still settled after a code
       edge, which reads as a 0.38 MHz error.
     - Minor
     - Windows open 48 ns after each code edge and data toggles four
       times within one code. The four windows are weighted -1, 3, -3, 1,
       which cancels a linear drift of the carrier.
     - datastep bench, null_khz. 48 ns is about ten bank bias time
       constants at tt but only five at ss_cold after a bit turns off,
       and the carrier still drifts from vb's slower recovery (see the
       design notes), so null_khz is above 20 kHz.
   * - R9
     - The data-step run was budgeted too short for a 500 kHz step.
     - Minor
     - datastep runs at a fixed 4 ps step, where the trapezoidal error
       is the same in every window and cancels in the step to under
       1 kHz.
     - The CI log's time for the sign-off run.

Changes after the review
------------------------

Two changes to the plan came out of simulation. Neither has had an
independent review yet.

- The buffer couples each secondary end to its PA-driver input through a
  MIM instead of a common-source stage. A rail-to-rail input cannot swing
  the specified driver at 2.68 GHz.
- The upper pair grew from 80 to 200 um, for the secondary swing the PA
  driver needs and for the start-up loop gain at ss_hot. Its gates now
  put more than the planned 0.25 pF on each secondary end.
- The detector compares half of its hold node against vthr (0.25 V), so
  its pfet input pair stays in its working range at ss_cold.
