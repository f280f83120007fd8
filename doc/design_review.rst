Design review
=============

The plan was reviewed once before any circuit was drawn, by reviewers who
had only the specification and the plan. They worked concrete cases by hand
and reported faults they could show. The first circuit was then reviewed
by a reviewer who had no part in it, from the specification, the plan, the
netlists and the logs and raw files of a clean-clone sign-off run (R10 to
R17). The drawn core was reviewed in the same way from a clean-clone
sign-off run and a rerun of the stress bench on its extraction (R18 to
R23). Moving the bank's off-node pull-ups from their rail to vdd was
reviewed by hand at the worst corners before it was built, by a reviewer
who had no part in it, from the plan, the netlists, the earlier reviews,
two operating-point runs of one transistor and the scratch figures of the
proposal (R29 to R32). The table keeps each finding, what we changed and
what now covers it. Severity is the reviewers' own.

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
     - typ bench: the code walk (f_code00_ghz to f_code15_ghz).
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
     - The model weights each column of a tank device's capacitance
       matrix by the waveform of its own terminal over the steady cycle,
       which is C[0] - C[2] for a cosine drive, and takes the harmonic
       shift from the quadrature part of the cycle's channel current.
       Plain C[0] - C[2] against the tank's phase and the closed-form
       Groszkowski shift each missed 0.5 % on this core (design notes,
       Model).
     - model bench: model_agreement at every code and corner, 0.026 to
       0.199 % (ss_cold worst; code 15 0.086 % at tt, 0.118 % at
       ss_cold and 0.085 % at ss_hot), sign-off run of revision fb5ae26;
       tests/test_frequency.py feeds a rectangular 120 degree C(phi).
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
     - datastep runs at a fixed 10 ps step with no breakpoint inside a
       read window, so the trapezoidal error depends only on the carrier
       and shrinks the step by about 0.6 %, and each zero crossing is
       solved on a cubic. The two halves of the code range run side by
       side.
     - The CI log's time for the sign-off run.
   * - R10
     - No rail-bounded buffer can swing the PA-driver inverter at
       ss_cold. Its pfet_01v8 carries 1.3 uA/um there, and an ideal
       0.9 V peak-to-peak square at 2.68 GHz swings it 26 % at best,
       while a sine of 0.95 V peak about 0.25 V swings it fully
       (padriver bench, ss_cold).
     - Serious
     - The buffer stays a MIM coupling from each secondary end, which
       swings beyond both rails. The specification names a
       common-source buffer, and this is a departure from it. The
       coupling removes reverse isolation, so the carrier shift against
       the driver's load and supply is measured.
     - padriver bench (rail_square_pct, square_best_pct, sine_090_pct,
       sine_095_pct); startup bench, row function; pulling bench
       (pulling_load_khz, pulling_supply_khz) at tt, ss_cold and
       ff_hot, figures in the README.
   * - R11
     - A code change from 0 to 15 moved about 0.43 pC of bank charge
       into the centre tap. vb fell by about 0.25 V and the tank
       stopped for about 22 ns with ready high; the opposite edge
       raised the M2 gate-source pair past 1.95 V at 1.1 V.
     - Serious
     - vb is a port of the core and the bank. Each secondary unit has a
       twin MIM from vb to a node driven the other way through a
       matched resistor, so its common-mode charge cancels during the
       edge. The detector's bleed no longer hangs from vb, so ready
       falls when the tank stops. The bias decap grew from 2.9 to
       10.7 pF, with its fast path scaled to keep the wake time, and vb
       now moves by 9.9 to 16.5 mV on the code edges (startup bench at
       every corner, schematic, worst at ss_cold).
     - startup bench: both code edges while ready is high
       (driver_swing_pct over every window, vb_code_step_mv on 1 ns
       averages); stress bench: both code edges at 1.1 V.
   * - R12
     - vb sat at the rail at ss_cold (0.896 V on 0.9 V), so only an
       ideal current source could feed iref.
     - Serious
     - The bias replica has no degeneration and a wider core keeps the
       loop gain, with M3 and M4 in their own p-wells so that their
       bodies follow their sources. Every bench feeds iref from a
       pfet_01v8 mirror on vdd (benches/lib/finsco_reference.spice).
     - startup bench: vb_headroom_mv and iref_headroom_mv at ss_cold;
       loopgain bench at ss_cold and ss_hot.
   * - R13
     - After 3 ns of sleep at ss_cold, ready rose 1.2 ns after the
       second enable with the tank at 30 % of its amplitude, because
       the detector hold and the bias stop latch reset slowly.
     - Serious
     - A strong enable inverter clears the hold node and a direct pfet
       re-arms the stop latch while en is low.
     - startup bench: a 5 ns sleep and a second wake, t_ready_ns the
       worse wake; wake bench (t_ready2_ns, early_ready) after 3, 5,
       8, 12 and 20 ns of sleep at every corner, by make corners.
   * - R14
     - At ss_cold, code 0, the data step read 293 kHz with 8 ns data
       slots and 559 kHz with 40 ns slots, because datab and the
       switch-node bias were pulled up too slowly.
     - Serious
     - Every pull-up in the data and code drivers is sized for
       ss_cold. datab drives only the data switch, the switch-node bias
       has its own path, and clear nfets pull the switch nodes down as
       datab rises.
     - datastep bench: switch_gate_pct (gate level where each data-low
       window opens) and rows data_step_min and data_step_max. On the
       schematic the gate reached 97.2 % at ss_cold. On the first
       extracted core it reached 46 %, because the drawn datab carried
       97 fF. datab now climbs the differential axis on met4 from a
       96 um pull-up, and the gate reaches 90.0 % at ss_cold with
       data_step_min met at every corner (sign-off run of revision
       a7985fe, extracted).
   * - R15
     - stress, range and typ read while vb or the bank still settled.
     - Minor
     - stress toggles data and both code edges after vb has settled,
       range reads code 0 35 ns after its edge, and typ holds each code
       40 ns and reads its last 12 ns.
     - stress, range and typ benches.
   * - R16
     - The README gave vthr as 0.50 V, the review table missed a change,
       and design-note figures came from block decks that were not
       committed.
     - Minor
     - The port table gives vthr as 0.25 V, the changes below are
       complete, and the design notes quote only committed benches.
     - README; doc/design_notes.rst.
   * - R17
     - The PA-driver output read 111 % of vdd at tt, because the
       beyond-rail input couples through the driver's Cgd.
     - Minor
     - The swing is taken between the rails,
       (min(max, vdd) - max(min, 0)) / vdd, over every 2 ns window while
       ready and en are high.
     - finsco/swing.py with its tests; typ and startup benches.
   * - R18
     - The primary swings from rail to rail on the drawn core, so the
       secondary amplitude follows the supply. At ss_cold and 1.1 V, ga
       peaks at 2.067 V and M2's gate to source is the worst pair; a
       smaller tail current moved it by 30 mV.
     - Serious
     - None yet. The upper pair is to draw from a regulated tank rail,
       the next change to the architecture.
     - Open. Row terminal_voltage stands in signoff/pending (stress
       bench at every corner at 1.1 V).
   * - R19
     - lo_n swings from -0.888 to 1.661 V at ss_cold and 1.1 V, so the
       PA-driver pfet sees 1.994 V gate to source, and the stress bench
       scans only the IP's own devices.
     - Serious
     - None yet. It comes with the regulated tank rail, when the stress
       bench scans the loads' devices as well.
     - Open, with row terminal_voltage in signoff/pending.
   * - R20
     - The bank's 7/8 vdd rail, a divider of about 32.5 kohm on 6.4 pF,
       fell from 0.985 to 0.76 V over the two code edges (stress bench,
       ss_cold, 1.1 V), the off switch nodes swung to -0.66 V and code 0
       read 2.9 MHz low after the round trip.
     - Serious
     - The biass and cancel pull-ups draw from vdd, and the divider is
       gone. An off node still dips to about -0.6 V for a few ns after
       its bit turns off, because its bias resistor lifts it from vss
       while it already swings (design notes, Off rail and symmetric
       core). Once settled its trough stays above vss.
     - startup and stress benches: rail_step_mv, off_node_min_v and
       off_node_settled_v at every corner; datastep bench: null_khz and
       null_vb_mv. off_node_min_v stands in signoff/pending.
   * - R21
     - The extraction held 365.7 um2 of vdd diffusion on da against
       68.5 um2 on db, and da had two end wells against db's one, so
       da and db swung 1.126 and 1.217 V peak to peak at ss_cold.
     - Serious
     - Four equal p-wells A B B A with shorted end dummies, the bank's
       b side drawn as the mirror of its a side, and the row and gate
       bars placed alike for both sides.
     - make extracted runs finsco/symmetry.py, which fails over 1 % on
       diffusion or capacitance of da against db and ga against gb (0.22 %
       at most on the new drawing); range bench: swing_imbalance_pct at
       every corner, 0.012 to 0.019 % (sign-off run of revision 1994d5e).
   * - R22
     - vb moves the carrier by -60 to -520 MHz/V, so about 10 nV/sqrt(Hz)
       of bias noise at 3 MHz gives -137 to -119 dBc/Hz, which the
       planned model leaves out.
     - Minor
     - The noise bench adds vb's .noise density times the carrier's vb
       sensitivity, measured at each corner, to the core's term. It is
       the larger term at every corner, so phase_noise holds by about
       3 dB and the stretch row is missed.
     - noise bench: bias_pn_3mhz_dbc -118.2 to -118.8 beside
       core_pn_3mhz_dbc -130.3 to -132.3, with -468 to -593 MHz/V and
       8.6 to 11.1 nV/sqrt(Hz), total -117.97 to -118.57 dBc/Hz
       (sign-off run of revision fb5ae26).
   * - R23
     - The carrier moves 17 kHz per fF of PA-driver load and 2.85 kHz
       per mV of driver supply, so a packet's 50 kHz drift budget allows
       about 3 fF or 18 mV through the PA ramp.
     - Minor
     - None in the specification's scope. The datasheet states the
       pulling figures with their read window, early in the wake while
       vb still settles, and the budget they give as resting on that
       reading.
     - doc/datasheet.md, Pulling, from the pulling bench at tt that
       make model runs.
   * - R29
     - The post step of startup and stress read the rail net, which the
       change removes, so both benches and their rows would fail.
     - Serious
     - finsco/rail.py reads the supply that the off nodes are pulled up
       to, the rail where there is one and vdd otherwise, and startup
       saves no rail net.
     - tests/test_rail.py (a run without a rail); startup and stress in
       the sign-off run.
   * - R30
     - After a turn-off edge an off secondary node stays below -0.1 V
       for about 4 ns, -0.66 V at 1.1 V and -0.58 V at 0.9 V, with an
       ideal rail as well.
     - Minor
     - The settled figure is printed apart from the dip. Three attempts
       on the dip are recorded in the design notes.
     - startup and stress benches: off_node_min_v and
       off_node_settled_v.
   * - R31
     - With the off node at vdd, the plan's stress formula for the bank
       gives 1.97 V at 1.1 V. The measured ratio of node swing to
       secondary amplitude is 0.62, not 0.8, which gives 1.92 V, and
       1.77 V once the tank rail is regulated to 0.90 V.
     - Minor
     - None in this change. The bank node reaches 1.950 V at ss_cold
       during the wake (stress bench at 1.1 V), below M2's 2.124 V, and
       the regulated tank rail brings both down.
     - stress bench at every corner at 1.1 V; make crossed.
   * - R32
     - The twin followers lift a twin by only about 0.3 V at ss and tt,
       so the slow part of the twin edge grows by 17 to 22 % with the
       twins at vdd, and vb's code step could reach 19.7 to 21.0 mV in
       the worst mismatch sample.
     - Minor
     - The bank's comment on the followers is corrected. A twin pull-up
       that reaches vdd is the fix if vb's step passes 20 mV.
     - startup bench: vb_code_step_mv at every corner and in the 20
       mismatch samples, 9.1 to 14.0 mV over the corners and 8.4 to
       18.0 mV over the samples (sign-off run of revision 1994d5e).

   * - R33
     - Code 15 read 2.4022 GHz at ff, 0.9 V, 70 C, a crossing the locked
       corners do not pair.
     - Minor
     - Bank MIMs 2.7 % larger in area, 2.3922 GHz.
     - Row coarse_low_fast_low_supply (range bench, ff_hot at 0.9 V);
       make crossed.

Changes after the review
------------------------

These changes to the plan came out of simulation. The first four were
read again in the review of the first circuit.

- The buffer couples each secondary end to its PA-driver input through a
  MIM instead of a common-source stage. A rail-to-rail input cannot swing
  the specified driver at 2.68 GHz.
- The upper pair grew, first from 80 to 200 um and then to 480 um with
  its bodies tied to its sources in p-wells over deep n-well, for the
  secondary swing the PA driver needs and for the start-up loop gain once
  vb moved 0.15 V below vdd. Its gates put far more than the planned
  0.25 pF on each secondary end, so the secondary fixed MIM is gone. On
  the drawn core it came back to 400 um to lift code 0.
- The detector compares a fraction of its hold node against vthr
  (0.25 V), so its pfet input pair stays in its working range at
  ss_cold.
- The bias has a fast path with a stop latch, which charges vb at
  enable and stops short of its final value.
- The bank cancels its secondary common-mode charge at the centre tap,
  which gives the core and the bank a vb port.
- The primary trim MIM is gone, because the drawn core already holds more
  capacitance than it gave. Neither side of the core has a fixed MIM.
- vb holds 10.7 pF, and the bias fast path, clamp and stop driver are
  about three times larger, so that no code edge moves vb by more than
  20 mV at any corner.
- The bank's units are 0.78 of the planned capacitance. On the drawn
  core an off unit's switch-node parasitics hold code 0 down, and 0.78 is
  what code 15 needs at ff on 0.9 V and 70 C. Its gate pull-ups are twice
  the other drivers' so that a 0 to 15 edge does not leave every unit
  partly on for several nanoseconds.
- The bank's secondary off nodes and twins are pulled up to vdd, not to
  a rail below it, so that no code edge draws its charge from a divider
  (R20, reviewed as R29 to R32 before it was built). The plan's bank row
  still describes a rail below vdd.
- The upper pair sits in four equal p-wells A B B A, and the bank's b side
  is drawn as the mirror of its a side (R21).
