Design notes
============

Failures met while building finsco, each with its cause and fix. Every
figure is from schematic simulation and names the bench and corner that
made it; each bench is committed under benches/ and runs with
``signoff sim signoff/finsco.toml BENCH --corner CORNER``. Figures of the
first cut that came from uncommitted block decks were dropped.

PA driver and buffer
--------------------

- **The PA-driver inverter cannot follow a rail-to-rail input.** Driven by
  an ideal 0 to vdd square at 2.44 GHz, its output swings 50.7 % of vdd at
  tt and 7.9 % at ss_cold (padriver bench). Cause: pfet_01v8 has a
  threshold of 0.68 V at tt and 0.83 V at ss_cold, so 1 V of gate drive
  leaves it nearly off. Fix: the
  buffer couples each secondary end, which swings beyond both rails, to the
  driver input through a 150 fF MIM. A common-source stage cannot do this,
  because its output is bounded by the rails.
- **A replica-inverter bias for the driver input sat too low.** The
  replica's output resistance near its switching point is comparable to
  the 100 kohm divider that scaled it, so the bias came out at 0.18 V
  instead of 0.33 V. Fix: a plain res_high_po divider at 0.35 vdd.
- **Driver inputs parked at vdd pulled vb down at wake.** In sleep the
  inputs sat at vdd, so each coupling capacitor had to move 1.45 V of
  charge through the secondary at wake, and vb sagged by 60 mV while the
  replica recovered. Fix: the divider is switched off in sleep so the
  inputs sit at vss, and the input resistors are 25 kohm, so the
  remaining charge moves while the bias fast path is still on.

Core
----

- **The swing was capped by the primary DC level.** With an 80 um upper
  pair and vb at 0.80 V, the differential primary amplitude was too small
  for the driver at code 15. Cause: the
  single-ended primary swing is capped near vb - Vgs(M3). Raising vb by
  45 mV fixed tt but puts the replica above the 0.9 V rail at ss_cold.
  Fix: M3 and M4 went to 120 um, which lowers Vgs(M3).
- **The start-up loop gain was 2.24 at ss_hot.** At the start-up
  operating point the tail pair sat at a Vds of 0.15 V, in triode, and
  its gds was the largest loss across the primary (loopgain bench,
  ss_hot). A wider or longer tail pair made it worse. Fix: M3 and M4 are
  200 um, which raises the primary DC level; the loop gain is 2.62 at
  ss_hot and 2.93 at ss_cold (loopgain bench). The fixed MIMs were
  retuned to bring code 0 and code 15 back near 2.68 and 2.21 GHz.

Data step
---------

- **The first data step came out at 140 to 410 kHz.** The first mod cell
  used two series units and 4 to 7 shunt units (datastep bench, every
  corner). The step fell toward code 15 faster than its code[3:2]
  segments made up for (292 kHz at code 15 against 408 kHz at code 0 at
  tt), and at ss the 1 um pfet of each bias inverter, about 400 kohm at
  ss_cold, was slow to lift the switch nodes. Fix: three series units and
  5 + 3 !code2 + 4 !code3 shunt units, sized from the step per unit of
  capacitance that the first run measured in each segment, and 8 um bias
  pfets. The step is now 487 to 580 kHz at tt and 440 to 538 kHz on ff.
- **The step was small on ss.** It was 173 to 272 kHz at ss_cold
  and 325 to 445 kHz at ss_hot, about 0.4 and 0.65 of tt at every code,
  while capacitance and frequency alone account for about 0.77. The loss
  is static (it holds at code 0, where the carrier has settled), and its
  cause was not isolated. The data drive sized for ss_cold under R14
  closed it (Corners and the review of the first circuit).

Bias
----

- **A pfet mirror cannot feed vb at ss_cold.** vb is about 0.88 V on a
  0.9 V rail there, and the mirror's ratio moved with the corner so the
  fast path stopped at a different distance from the final value at each
  corner. Fix: vb is
  the replica node itself. A wide pfet switch with res_high_po in series
  charges it, and a trip detector made of replica copies ends the fast
  phase.
- **The stop latch did not resolve at ss_cold.** pfet thresholds near the
  rail put inverter switching points near 0.1 V, and the detector was
  released before the latch closed. Fix: the detector is released from
  the stopped state instead of the armed one.
- **The fast path stopped 1 to 2 ns late.** vb overshot at tt and ff.
  Fix: the detector output also drives the switch gate
  directly, ahead of the latch.
- **Charge on the switch drain dumped into vb.** With the whole series
  resistance below the switch, vb overshot at ff. Fix: most of
  the resistance sits above the switch.

Bank
----

- **The on-switches never saw their gate drive at ss_cold.** The 0.42 um
  bias inverters could not sink the MSB's bias current, and the
  pfet_01v8 pull-ups give about 1.3 uA/um there. Fix: wider bias nfets and
  pfet pull-ups of up to 85 um.
- **The secondary LSB step came out low.** The parasitic capacitance
  of its 178 um bias resistor sits on the switch node. Fix: its MIM is
  2.7 um instead of 2.53 um.
- **The MSB's Q was below the other bits'.** A low-impedance
  gate driver absorbed the switch channel's common-mode current. Fix: the
  MSB gate driver was resized like the others.

Detector
--------

- **A resistor bleed drew too much at full amplitude.** A 7 kohm bleed
  would draw 60 to 120 uA with the hold node at 0.5 to 0.9 V. Fix: a
  replica-copy sink, limited to about 10 uA at any amplitude.
- **The input pair cut off at ss_cold.** Longer pfet_01v8 devices have a
  much higher threshold, and at L = 0.25 to 1 um the tail was left with
  too little headroom. Fix: L = 0.15 um throughout, with the pair split into
  0.7 um fingers.
- **The comparator was slow to decide.** An inverter straight after the
  five-transistor stage needed a large overdrive. Fix: a
  current-loaded gain stage that trips near balance.
- **Ready rose before the PA driver could swing.** With vthr at 0.22 V,
  ready came 22 ns after enable with the tank at 0.47 V, and the driver
  swung 48 % of vdd (startup bench, tt). Cause: vb's last approach is
  slow, so the amplitude creeps up over about 40 ns after the first
  growth. Fix: the comparator trips at a hold level of 0.50 V (below).
- **With vthr at 0.50 V the comparator never decided at ss_cold.** The
  pfet pair's gates sat at 0.5 to 0.63 V under a 0.9 V rail, so its tail
  went into triode and the pair was nearly off; ready had not risen by
  200 ns (startup bench, ss_cold). Fix: a res_high_po divider feeds the
  comparator half the hold node, and vthr is 0.25 V. Ready then came at
  98 ns at ss_cold, with 216 mV of margin at the comparator input while
  the tank was below 10 mV (startup bench, ss_cold).

Settling after a code edge
--------------------------

- **The carrier drifts for tens of nanoseconds after a code edge.** Zero
  crossings of the datastep bench at tt, codes 0 to 3, show the frequency
  1.2 MHz high 12 ns after the edge, 0.4 MHz high after 40 ns and within
  0.2 MHz only after about 50 ns, much slower than the bank's 4.5 ns bias
  time constant. The likely cause is vb, which recovers through the
  replica's output resistance of about 13 kohm on about 1.5 pF when the
  tank's amplitude and common-mode charge change with the code; this was
  not isolated. The datastep bench weights its four windows -1, 3, -3, 1,
  which cancels a linear drift in the step, and it prints the remaining
  drift as null_khz. vb now holds 10.7 pF (Bias on code edges), which
  lengthens rather than shortens its recovery, and on the extracted core
  null_khz is 273 to 700 kHz over the corners (sign-off run of revision
  22b3741), so the drift is still open.

Benches
-------

- **The first loop-gain bench read about 1.7 at tt.** It opened the loop
  at the secondary ends and used Middlebrook's double injection, which
  gives the loop transmission T. With the upper pair loading its own
  source, T = A0 Z (gm1 + gm3) / (1 + gm3 Z) is well below the start-up
  margin Gn / Gloss that the specification's limit is written in, although
  both reach 1 together. Fix: the bench reads the primary's admittance
  with the loop closed and takes Gn from the operating point, so it
  reports Gn / (Gn + Re Y) after Babaie et al., section II-C.
- **ngspice's interp option wrote corrupt samples.** With tstep 2 ps below
  tmax 5 ps, the stress raw file held a 105 ns gap and kilovolt node
  voltages, and the run's own measure returned 0. Fix: the stress bench
  writes the simulator's own time points.

- **Figures printed as vectors.** Inside .control, vdd names the node
  vector, so a figure divided by vdd became a vector. Fix: the benches
  take the supply as v(vdd)[0].
- **The tank floor doubled the run time.** Each trrandom step is a
  breakpoint, so 10 ps steps forced two time points every 10 ps. Fix:
  50 ps steps with 0.37 uA, the same density of 1.4e-23 A2/Hz.
- **Trailing comments broke a cell.** ngspice does not read a `*` comment
  after a device card. The cells use `$` for those.
- **The sign-off run took 82 minutes on 8 cores.** The startup bench ran
  440 ns at a 5 ps step (9.3 minutes at tt), and the datastep bench walked
  all 16 codes in one 1430 ns run at 4 ps, about 50 CPU-minutes a corner.
  Fix: startup, typ, pushing, wake and pulling run at 10 ps, which moved
  ready, tank amplitude and power at tt by under 0.4 % (startup bench, tt).
  startup takes its second wake before the code edges and stops at 330 ns,
  typ drops its second wake, which startup and wake cover, and datastep
  runs the two halves of the code range side by side. The tank floor holds
  each value for 100 ps at the same density near the carrier, since every
  step of it is a breakpoint.
- **At a 10 ps step the data step read hundreds of kHz wrong.** With the
  noise floor in the deck, the codes read 113 to 572 kHz with drifts of up
  to 304 kHz (datastep bench, tt). Cause: the floor's breakpoints varied
  the step pattern, and with it the trapezoidal frequency error of about
  5 MHz, from window to window. Fix: datastep, range, pushing and stress
  start the tank from four 40 aC current kicks, which leaves uniform steps
  inside every read window, and datastep solves each zero crossing on the
  cubic through four samples, since straight lines moved the step by up
  to 40 kHz. Codes 8 to 11 at tt now agree within 14 kHz between a 10 ps
  and a 5 ps run.
- **The sign-off run still takes over 30 minutes on 8 cores.** The CI
  run of the last landing took 2127 s. The startup bench runs 25 times
  (five corners and 20 mismatch samples), more than any other, so it now
  runs at 20 ps. Against 10 ps, ready moved by 0.6 % at tt (33.21 to
  33.41 ns) and 0.2 % at ss_cold (94.92 to 95.07 ns), power by 0.5 %,
  and vb's code step and the PA-driver swing by nothing that shows
  (startup bench, extracted), and a run at tt took 139 s of CPU against
  195 s. The whole `.ci/run` of revision a7985fe still took 36 min 26 s
  (253 CPU-minutes). Summed over its run folders, the data-step runs
  took about 145 process-minutes, startup 84, stress 42, range 27, typ
  17 and pushing 14, on a machine loaded to eight jobs. The 30-minute
  aim is not met. Shorter data-step windows would cut the most, but the
  carrier still drifts by up to 700 kHz with data held, and the step at
  ff_hot has only 3 % of margin, so the windows were left as they are.
- **The data step read up to 100 kHz wrong at some codes.** At a fixed
  10 ps step the integration error of a cycle depends on where the cycle
  falls on the time grid. A carrier whose period sits close to a whole
  number of steps lands on nearly the same place cycle after cycle, so
  those errors add up into a slow swing of the crossings, about 90 fs at
  code 7 at ff_hot (2.5009 GHz, 0.014 of a step from 40 steps, a beat of
  about 28 ns). Read windows 16 ns apart take that swing for a step: code 7
  at ff_hot read 335.4 kHz with 80 ns codes and 430.8 kHz with 64 ns codes
  (datastep bench, extracted), and two runs whose kicks were 1 ns apart
  differed by up to 47 kHz at ss_hot. The crossings were found from a copy
  of the datastep deck that holds code 7 for 500 ns, which is not
  committed. Attempts:

  1. trtol=1, so that the truncation-error control places the steps (5.9
     to 10 ps, 19 % more time points): the grid term fell from 90 to
     about 1 fs on the held code, but the step moved by up to 43 kHz
     between 64 and 80 ns codes at ss_hot and ff_hot. The cause was not
     isolated; the step sizes, and with them the trapezoidal error, are
     no longer the same in every window. trtol=2 and reltol=1e-4 were
     tried on the held code only.
  2. Fix: finsco/datastep.py fits each window's line through its
     crossings together with one sine and cosine of each crossing's place
     in the step, common to the four windows. Codes that sit within 0.035
     of a whole number of steps are read again from a run of that code
     alone at 9.85 ps, which moves every period from 37 to 46 steps by
     more than half a step. The other codes then agreed within 7.8 kHz between
     runs with 80 and 64 ns codes and shifted kicks, against up to 47 kHz
     before (ss_hot and ff_hot, datastep runs on the new core). The
     sign-off run of revision 1994d5e read eight codes again over the
     five corners, which cost 37 of the bench's 196 process-minutes.

  This grid term may also be behind the unexplained dip at code 3 noted
  under Corners and the review of the first circuit.
- **The loop-gain fault's copy stopped at the symmetry check.** With the
  tail gates swapped by tests/faults/tail_gates_swapped.patch, the patched
  drawing puts 1.9 % more capacitance on ga than on gb, so `make
  extracted` failed before any bench ran. Fix: `make merged` builds the
  merged extraction alone, the fault builds with it, and `make extracted`
  adds the symmetry check on top. The fault still fails loop_gain (0.71
  at ss_hot, `signoff run signoff/finsco.toml --only faults` on revision
  1994d5e).
- **Shorter codes in the data-step bench.** With the bank's pull-ups on
  vdd, the drift after a code edge is 4 to 35 kHz 48 ns after the edge at
  ss_hot. Each code now lasts 64 ns with 32 ns of settling, and the first
  code is read at the same time after the wake as before. With the fit
  above, the step moved by at most 7.8 kHz against 80 ns codes, no more
  than between two runs whose kicks were 1 ns apart (copies of the
  datastep deck with the other timing or with the kicks 1 ns later, which
  are not committed, at ss_hot and ff_hot).
- **The drift with data held is vb's recovery.** null_khz is largest at
  the first code of each group, up to 710.1 kHz at ss_hot, and falls by
  about half with each later code. Between the two data-low windows of
  that first code vb moves by up to 1.23 mV, at 350 to 580 kHz of carrier
  a mV over the corners. Codes 4 to 7 and 12 to 15 drift by 35 kHz or
  less, except at ss_cold after the edges that turn bit 1 on and bit 0
  off, where vb moves by 0.55 to 0.58 mV and the carrier by 212.8 to
  215.8 kHz (datastep bench, sign-off run of revision 1994d5e). The 50 kHz
  aim for the drift within a packet is met only once vb has settled.
- **The sign-off run took 44 min 51 s on 8 cores.** Shorter codes cut
  each data-step run from 790 to 678 ns, but the eight codes read again
  at 9.85 ps added 37 process-minutes, and the data-step commands start
  two to five ngspice runs each, so up to 13 runs shared the eight cores
  and every bench ran slower than in the last landing (clean clone of
  revision 1994d5e, 311 CPU-minutes; per bench in signoff/pending under
  ci:time). The 30-minute aim is not met.
- **The pulling bench found no frequency on the extracted core.** It read
  90 cycles between 130 and 170 ns, which needs 2.25 GHz, and code 8 runs
  at 2.15 to 2.21 GHz on the extraction (pulling bench, tt and ss_cold).
  Fix: 80 cycles in a run to 180 ns.

Corners and the review of the first circuit
-------------------------------------------

Failures met while repairing R10 to R17 and closing the corners. Figures
are from the schematic.

- **Ready took 226 ns once iref came from a real mirror.** With the
  first-cut bias and the pfet_01v8 reference mirror, vb settled at
  0.834 V at ss_cold and the mirror ran out of compliance (startup bench,
  ss_cold). Fix: the bias replica lost its degeneration, which holds vb
  and the iref pin at least 0.15 V below vdd there.
- **A lower vb cost the swing and the loop gain.** With vb 0.15 V below
  vdd and the bodies of M3 and M4 on vss, the primary DC level
  vb - Vgs(M3) left too little swing for the PA driver and too little
  loop gain at ss_hot. Fix: M3 and M4 sit in their own p-wells over deep
  n-well with their bodies on their sources, at 480 um, and M1 and M2
  grew to 80 um.
- **The larger core pulled the whole range down.** Code 0 came out at
  2.228 GHz at ss_cold (range bench). Cause: the M3 and M4 gates add
  far more than the planned 0.25 pF on each secondary end. Fix: the
  secondary fixed MIM went and the primary one shrank from 16.75 to
  8.5 um.
- **Ready never rose at ss_cold after vb moved down.** The detector's
  hold level follows vb. Fix: the comparator sees 0.55 of the hold node,
  and a plain resistor bleed replaces the sink that hung from the ga/gb
  midpoint, which also makes the bleed independent of vb.
- **A short sleep left the hold node and the stop latch set (R13).**
  Fix: a 4 um enable inverter clears the hold node within 2 ns, and a
  24 um pfet re-arms the stop latch directly while en is low. After
  sleeps of 3 to 20 ns the wake bench finds no early ready at ss_cold
  (t_ready2_ns 63.8 ns, early_ready 0).
- **Code edges collapsed vb and stopped the tank (R11).** The secondary
  switch nodes swing by a full rail on a code edge, and the winding
  carries that charge to vb. Fix: a twin MIM from vb for every secondary
  unit, driven the other way through a resistor. With equal resistors
  the correction overshot, because the real switch node also carries
  junction, channel and overlap capacitance; the twin node has an
  always-off dummy switch and a resistor 1.2 times longer. A dummy gated
  from the bias driver switched one stage early, so its gate is on vss.
- **The data step collapsed once the data drive was split.** The 8 um
  pull-up of datamid could not turn off the 60 um datahigh pfet, so the
  switch never turned on (datastep bench, ss_cold). Fix: 64 um on
  datamid. The switch nodes then fell too slowly through datahigh and
  the 20 kohm resistors; clear nfets now pull them down as datab rises.
- **The repaired data path overshot the step.** Full drive at ss showed
  the true static step, 661 kHz against 625 (datastep bench, ss_cold).
  Fix: two more fixed shunt units.
- **Terminal stress moved to the bank, and stays open.** After the core
  grew, the secondary bank's off switch nodes, biased at vdd, swung
  about 0.9 V about it at 1.1 V and reached 2.1 to 2.28 V drain to bulk
  (stress bench, ss_cold). The secondary off nodes and the twins' drivers
  now run from a 7/8 vdd rail (a res_high_po divider of about 4 uA with
  6.4 pF of MIM), which gave 2.173 V, and 2.099 V at ss_cold and
  2.039 V at ff_cold once the rest of the second cut was in (stress
  bench). A 0.8 vdd rail let the troughs of
  the off nodes fall below vss, so the off switches leaked about 10 uA,
  and a divider gated from vb stayed near vdd in sleep and gave 2.200 V.
  A 25 % smaller tail current moved the settled ga peak only from 2.08 to
  2.05 V. Cause: at 1.1 V the primary swings up to vdd, so the secondary
  amplitude grows with supply to 1.34 V, and M1 and M2 gate to source
  and the detector followers' gate to bulk also sit above 1.92 V. The
  row needs amplitude control at high supply, or another split of the
  transformer ratio and the tank capacitance; it stands in
  signoff/pending.
- **The bias fast path stopped about 20 ns late, and vb overshot by
  83 mV.** The 20 um pfet of the stop gate had to lift about 0.4 pF at
  ss_cold, and the trip detector fell only as vb reached its final value
  (startup bench, ss_cold). vb also carried about 47 mV of ripple at
  twice the carrier on its 0.3 pF decap. Fix: a second decap brings vb
  to about 2.9 pF, the trip detector's load is 12 kohm so it trips
  earlier, and a stop driver with a 120 um pfet lifts the switch gate.
  The overshoot is then 6.5 mV at ss_cold (startup bench).
- **The tank nearly stopped about 6 ns after the 0 to 15 edge.** Every
  bank unit crossed its lossy, partly-on state at once while its switch
  nodes drained through the bias resistors over about 5 ns, and the PA
  driver swung 1.4 to 1.9 % in that window (startup bench, ss_hot).
  Fix: an nfet on every switch node, gated by the bit's gate, pulls the
  node down within a nanosecond, and nfet followers speed up the twin
  nodes to match. The worst window was then 93.2 % at ss_cold and
  96.8 % at ss_hot with the earlier data-step cell, and is 87.0 % at
  ss_cold and 97.5 % at ss_hot with the retuned one (startup bench), 3.5 ns
  after the 0 to 15 edge. The first cut gave 83.0 % at ss_cold, and the
  body-tied upper pair alone 98.4 % away from the code edges but 10.65 %
  through them. The dent follows vb: with the 10.7 pF vb decap (Bias on
  code edges) the worst window is 98.7 % at ss_cold on the extracted core
  (sign-off run of revision 22b3741), and the function row is met.
- **The dent depends on the time since the previous code edge.** On the
  2.9 pF decap, the startup bench read 91.6 % at ss_cold with the 0 to 15
  edge 30 ns after the 15 to 0 edge, and 87.3 % with 40 ns, the spacing
  of the earlier bench (schematic). The bench keeps 40 ns. The cause was
  not isolated.
- **vb still moves about 36 to 40 mV on the 0 to 15 edge.** The
  secondary pull-downs empty the switch nodes faster than the twins fill,
  and the twins' pull-ups from the rail are weak at ss. The larger vb
  decap brought the peak move from 117 to 44 mV (startup bench,
  ss_cold). Matching the twins' edge speed and a stiffer rail are the
  next steps; the 20 mV design target is not met.
- **The data step fell after the tank retune.** The larger core adds
  capacitance on da and db, so each fF of step moves the carrier less.
  The old cell gave 236.5 to 275.8 kHz at ff_hot and 341.9 to 404.4 kHz
  at ss_cold (datastep bench), a spread wider than the 375 to 625 kHz
  window, because the edge term moves a 1 um unit by +31 and -25 %
  between the cap corners. Fix: identical 2 x 2 um units, which move by
  +22 and -19 %, two series units, a shunt count of
  9 + 2 !code2 + 3 !code3, and a 6 um data switch, whose 1 kohm at ss
  had been close to the shunt path it must short. The step is then
  420.3 to 591.3 kHz over every code and corner (datastep bench).
- **Carrier drift with data held is 96 to 121 kHz, against a 20 kHz
  target.** Its largest term is a dip at code 3 in the first data-low
  window at every corner, with either data-step cell and with another
  noise seed, while vb and the bank's bit 0 and bit 1 nodes have
  settled. The cause has not been found. Codes 4, 8 and 12 still settle
  with a 15 to 20 ns time constant after their larger edges.
- **The typ bench ran out of time.** The larger core and the longer walk
  take about 20 minutes on a loaded machine (typ bench, tt). Fix: typ and
  wake may run for 30 minutes.

Bias on code edges
------------------

The rest of R11 had to be closed inside finsco_bias, because the bank and
the core are drawn. Figures are from the schematic.

- **vb still moved 26 to 42 mV on the code edges.** At tt the 0 to 15
  edge dipped vb by about 35 mV for about 10 ns (36.1 mV, startup bench,
  tt). At ss_cold the 15 to 0 edge left vb about 30 mV low for more than
  20 ns, so the twins leave a net charge of about 0.1 pC there. The replica returns it with a time constant near 50 ns
  (13 kohm on about 4 pF), so only more capacitance or a hold far stiffer
  than the replica shortens the step.
- **A regulated replica overshot at wake.** iref went into the replica's
  drain, and an nfet gain stage and a pfet mirror drove vb against a
  12-unit replica sink, about 1 kohm. A deck of the bias cell alone with
  a current step standing in for the edge, which is not committed, showed
  about a third of the dip but an overshoot of vb at wake many times the
  target at tt and ff_cold. Its figures are not kept here. Cause: the replica's drain winds up to the
  rail while vb is low, and nothing brings it back before vb passes its
  final value. The pfet source also has only 0.16 V across it at ss_cold.
  Not pursued.
- **8.1 pF of decap was not enough.** With the fast-path switch and its
  resistors scaled by 2.5, a copy of the startup deck with a probe on the
  vb port put the step just under 20 mV at ss_cold, too little margin.
- **Fix: 10.7 pF.** The fast-path switch (720 um), its resistors, the
  follower, the sleep clamp and the stop driver grow about threefold with
  the decap, so the fast phase keeps its pace. The cost is about
  5,300 um2 of MIM and a wake inrush about three times larger, since the
  fast path is now about 0.63 kohm. A residual step now recovers with a
  time constant near 160 ns, which may show in the carrier drift after
  code edges. The datastep bench has not been rerun. The typ bench at tt
  walks code 0 to 15 from 2.626 to 2.206 GHz with the PA driver at 100 %,
  and wakes in 30.1 and 29.7 ns.

The bias cell of revision 097bb5f gives the following (signoff sim of the
startup bench at each corner, schematic). A negative overshoot means vb
was still below its settled value when ready rose.

=======  =========  =======  =========  =======  =========  =======  ======
Corner   Code step  Ready    Overshoot  vb room  iref room  Power    Swing
=======  =========  =======  =========  =======  =========  =======  ======
tt       13.7 mV    31.1 ns  -5.6 mV    330 mV   326 mV     2.38 mW  100 %
ss_cold  16.5 mV    95.4 ns  0.1 mV     161 mV   157 mV     2.07 mW  97.4 %
ss_hot   12.8 mV    55.1 ns  -17.9 mV   200 mV   196 mV     2.02 mW  100 %
ff_cold  11.5 mV    19.3 ns  6.9 mV     478 mV   475 mV     2.82 mW  100 %
ff_hot   9.9 mV     21.7 ns  -6.7 mV    513 mV   509 mV     2.81 mW  100 %
=======  =========  =======  =========  =======  =========  =======  ======

The smaller dip also lifts the worst PA-driver window at ss_cold, just
after the 0 to 15 edge, to 97.4 %, against 87.0 % in the last sign-off
run. The wake bench
finds no early ready at ss_cold or ff_hot. Its slowest second wake, after
20 ns of sleep, takes 94.9 ns at ss_cold, as long as the first wake, and
22.4 ns at ff_hot. The loop gain is 3.85 at
ss_cold and 3.29 at ss_hot (loopgain bench), and the stress bench at
1.1 V gives 2.098 V at ss_cold and 2.032 V at ff_cold, against 2.099 and
2.039 V before.

Drawn core
----------

Faults met while drawing finsco_core with layout/finsco_core.py and
checking it with signoff (KLayout's deck and Magic's full rules for DRC,
Magic and netgen for LVS).

- **Contact pitch.** mcons were placed on the licon pitch of 0.34 um and
  broke their 0.19 um spacing. Fix: a 0.36 um mcon pitch.
- **Via enclosure.** met2 bars ended at the centres of their last vias.
  Fix: bars run 0.25 um past the last via, and met1 is grown around each
  via.
- **Implant spacing.** Driver devices 0.4 um apart each carried their own
  lvtn, nsdm and psdm, which came too close. Fix: one implant per row, and
  one resistor implant per resistor field.
- **MIM spacing.** Magic's capm.11 keeps met3 outside a MIM's own plate
  1.34 um away, where KLayout's deck asks 0.5 um, and MIMs sharing a plate
  need 1.5 um. Fix: the larger values.
- **Latch-up.** Magic flagged devices more than 15 um from a tap. Fix:
  tap strips along the driver rows and inside the deep n-well p-wells.
- **MIM orientation in LVS.** The b side of each bank unit has its top
  plate on the switch node, so the b-side bottom plates share one met3
  column on db and gb instead of mirroring the a side.
- **Dummies in LVS.** Dummies with their gates on vss were not dropped.
  Fix: each dummy's gate is tied to its outer diffusion, which makes it a
  shorted dummy.
- **The secondary bank floated once the secondary trim MIM was gone.** Its
  bottom-plate column reached gb only through that MIM's plate. Fix: the
  gb trunk lands on the column through its own via3 array.
- **The drawing adds about 300 fF to each of da and db.** The sign-off
  extraction holds about 304 fF on da, 322 fF on db and 79 fF on each of
  ga and gb. Of that, 150 fF (da) and 138 fF (db) go to vdd and are not
  in Magic's own capacitance list; they follow the area and perimeter of
  each side's p-wells over deep n-well (361.5 um2 and 131.8 um for da,
  340.9 um2 and 112.0 um for db), as the p-well junction would. Magic on
  the rows of the two pairs alone finds 54 of ga's 80 fF and 48 of gb's
  79 fF there. With the tank on the
  extraction, code 0 came out near 2.26 GHz at ss_hot (core_loopgain
  bench), below coarse_high.
- **The primary trim MIM went.** It gave 3 % at code 0 (core_loopgain
  bench, ss_hot, extracted: 2.259 to 2.328 GHz), and the core now has no
  fixed MIM on either side.
- **Magic's netlist was slow to simulate.** Magic writes each finger as
  a device, 1198 MOS against about 200 in the schematic. At ss_hot a
  core_loopgain run took 90 s against 11 s once the fingers were merged,
  a loopgain run 113 s against 27 s, and a range run 28.7 minutes against
  4.8 (it ran out of signoff's 30 minutes once and was finished by hand).
  Fix: finsco/extraction.py merges parallel fingers into one
  device of summed width with nf the finger count, keeping drain and
  source areas apart and every capacitor, and the chip benches simulate
  that netlist. m is not used, because copies made with m share one
  mismatch draw.
- **Merged fingers see a smaller corner shift than single ones.** The
  kit scales each device's corner threshold shift by its w, which is the
  whole width on a merged device, as in the schematic. At ss_hot the
  merged tail pair shows 2.7 % more gm than Magic's fingers (core_loopgain
  bench, 8.35 against 8.13 mS), and code 15's loop gain is 3.135 against
  3.068, while resonance agrees within 0.2 %. On the whole oscillator the
  loopgain bench gives 2.985 against 2.916 and resonance within 0.2 % at
  every code, and the range bench 2.0315 against 2.0327 GHz at code 15
  and 2.3567 against 2.3570 GHz at code 0 (ss_hot).
- **Magic puts the leftover vdd diffusion on one dummy.** An upper-pair
  end dummy with its bulk on da carries as = 296 um2 and ps = 1750 um in
  Magic's netlist, which the simulator reads as a junction from vdd to
  da. Without it code 0 rises by 1.4 % (core_loopgain bench, ss_hot). It
  is left in, since the netlists must agree with Magic's.
- **Code 0 sat below coarse_high on the extraction.** With the merged
  extraction and no trim MIM, code 0 ran at 2.351 GHz at ss_cold, 2.357
  at ss_hot, 2.402 at ff_cold and 2.413 at ff_hot, and code 15 at 2.024
  to 2.173 GHz (range bench). The whole range was about 6.5 % low.
  Taking every extracted capacitor off da and db by hand moved code 0 by
  3.7 %, off ga and gb by 4.5 %, and off the bank's inner nodes by 4.6 %
  (core_loopgain bench, ss_hot), so a cleaner drawing alone could not
  close it. A copy with both windings at 0.87 of their inductance met
  both range rows, but the specification fixes the primary at 3 nH, so
  the capacitance had to come out of the core. These attempts followed,
  each on the extraction.

  1. The primary trim MIM went (see above), which gave 3 %.
  2. The upper pair went from 480 to 320 um, because its gates were the
     largest load on the secondary. Code 0 rose to 2.576 to 2.659 GHz and
     code 15 to 2.159 to 2.342 GHz (range bench, revision b2e98a4), but
     the PA driver swung only 68.7 % at ss_cold and 63.6 % at ss_hot
     (startup bench), in the windows just after the 0 to 15 code edge.
     Cause: the bank's gates rose over about 3.5 ns at ss_cold, every
     unit sat partly on meanwhile, and the tank lost about a third of its
     amplitude. A narrower pair also lowers the primary DC level
     vb - Vgs(M3), so the amplitude at code 15 recovers more slowly.
     Doubling the gate pull-ups gave 86.1 and 69.6 %. Gating the primary
     switch nodes' pull-downs from the code pin, so that the nodes empty
     before the switch turns on, gave 61.8 % at ss_cold and 65.2 % at
     ss_hot, and was dropped.
  3. With the gate pull-ups doubled, an upper pair of 360, 380 and
     400 um gave 92.6, 94.9 and 96.9 % at ss_cold and 85.1, 89.4 and
     95.1 % at ss_hot (startup bench). At 400 um code 0 reached only
     2.454 GHz at ss_cold and 2.464 at ss_hot, while code 15 came to at
     most 2.252 GHz at ff_hot (range bench, revision 8cdf9a3). A
     secondary of 0.85 times its inductance, tried on the 480 um pair,
     raised ready only 293 ns after enable (startup bench, ss_cold), and
     the cause was not traced.
  4. Fix: code 15 had 6 % to spare at ff, so every bank unit shrank to
     0.76 of its capacitance and switch width (4.5 um primary and
     2.21 um secondary MIMs, 26.6 and 6.6 um switches). An off unit
     presents its switch node's junction and wiring in series with its
     MIM, so the smaller units lift code 0 more than code 15 falls
     behind. Code 0 now runs at 2.516 GHz at ss_cold and code 15 at
     2.357 GHz at ff_hot, and both range rows are met (range bench,
     revision 357a1cc). The smaller step on a code edge also leaves the
     PA driver at 100 % at ss_cold and ss_hot (startup bench).
- **The smaller primary MIMs broke met4 spacing.** The da and db trunks
  sit at the primary column's outer edge, and with 4.5 um MIMs they came
  closer than the 0.3 um met4 spacing to the twins' top plates, which run
  past them (30 KLayout and 240 Magic met4.2 errors). Fix: the primary column moves out
  until its trunks clear the twins' column by 0.5 um.
- **The datastep bench lost its gate probe.** It saves
  v(xdut.xcore.xmod.datab), which the flat extraction names
  xdut.xcore.xmod_datab, so the run at ss_cold ended in a write error
  after 29 minutes. The typ bench probed bank nets the same way. The
  datastep figures above came from a copy of the bench that probes the
  flat name. Fix: the datastep bench probes the flat name when the core
  is extracted, and typ no longer probes bank nets.
- **The data step was small on the extraction.** It was 277.5
  to 319.9 kHz at ss_cold and 368.2 to 398.5 kHz at ff_hot (datastep
  bench, extracted), against 375 kHz at least, with up to 2.9 MHz of
  drift at code 8 at ss_cold and 431 kHz at ff_hot. Three causes add up.
  The carrier is about 9 % lower, and df falls as f cubed. The x and y
  nodes carry about 22 fF each to vss, worth more than two extra shunt
  units. datab carries 97 fF of wiring, so its 32 um pull-up had lifted
  the switch gate only to 46 % of vdd where a data-low window opened at
  ss_cold, against 99.9 % at ff_hot. The data-step cell was redrawn and
  retuned once the range was back (Data step on the drawn core).
- **Magic double-counts MIM edges.** It adds about 2.5 fF between the
  plates of a 5.15 um MIM on top of the device, whose model already holds
  the perimeter term.
- **The datastep bench ran out of time on the second-cut netlist.** With
  about 300 MOS devices at a fixed 4 ps step, runs at ss_cold and ss_hot
  had not finished after signoff's 30 minutes on a machine loaded to
  about 13 jobs on 8 cores, and in the sign-off run they were still going
  after 18 minutes. The benches were made cheaper (see Benches).

Data step on the drawn core
---------------------------

The data switch gate (datab) was slow at ss_cold on the extraction, so
the step read low there. We moved datab's route, resized its drive and
then retuned the shunt. Steps come from the datastep bench on the
merged extraction of finsco_core, with the other blocks as schematics,
and capacitances from that extraction.

- **The switch gate was at 46 % of vdd as a read window opened.** On
  revision b2e98a4 the step was 329.7 to 395.9 kHz at ss_cold, with
  switch_gate_pct at 46.3. Cause: datab ran from the driver block up a
  right side track, and along channel bars beside code2b, datahigh and
  codeb2, which put about 97 fF of wiring on it against a 32 um pull-up.
  A wider pull-up alone helps little, because each of its drain fingers
  ran through the whole driver channel and added about 0.5 fF per um of
  width toward vdd.
- **Fix: datab climbs the axis on met4.** Its drains land on their own
  bars just outside the driver rows, and the drain fingers of the other
  mod drivers stop at their own bars. datab now carries 49.2 fF of
  wiring with a 96 um pull-up. datamid's pull-up went from 64 to 32 um,
  since data's own edge through its 1 kohm source decides when the
  datab pull-up starts at ss_cold.
- **The switch nodes held the switch off after datab rose.** x and y sit
  near datahigh until data falls, and the switch conducts only once the
  clear devices have emptied them. A deck of the core alone, which is
  not committed, showed the 4 um clear devices doing this too slowly at
  ss_cold. Fix: 8 um clear devices.
- **The fast drive overshot the step.** With the old shunt of
  9 + 2 !code2 + 3 !code3 units the step was 562.5 to 634.6 kHz at
  ss_cold and 526.9 to 564.4 kHz at ff_hot. With 11 + 3 !code2 + 4 !code3
  units it was 432.3 to 505.3 kHz at ss_cold and 426.9 to 472.8 kHz at
  ff_hot, low in the window.
- **10 + 3 !code2 + 4 !code3 units overshot at a crossed corner.** The
  locked corners gave 443.0 to 561.8 kHz, but ff_hot_high_passives gave
  554.2 to 640.7 kHz, highest at codes 0 and 4, and ss_cold_low_passives
  415.2 to 502.2 kHz. Fix: a fifth code3 unit, which lowers only codes 0
  to 7. The crossed corners then read 550.2 to 613.1 kHz
  (ff_hot_high_passives) and 393.6 to 496.2 kHz (ss_cold_low_passives).
  ss_cold_high_supply and ff_hot_low_supply were not run.

The shunt of 10 + 3 !code2 + 5 !code3 units gives the following.

=======  ===============  ==================  =========
Corner   Step, kHz        Switch gate, % vdd  Null, kHz
=======  ===============  ==================  =========
tt       500.3 to 555.6   99.9                322.0
ss_cold  432.4 to 535.2   91.8                638.9
ss_hot   472.2 to 535.1   99.8                748.1
ff_hot   442.1 to 497.1   99.9                285.8
=======  ===============  ==================  =========

ff_cold was run only with four code3 units, where it read 469.4 to
513.1 kHz with the gate at 99.9 %. The
lowest step at ss_cold is code 2, 432.4 kHz, where the drift with data
held is 505 kHz. The other codes there read 472 to 535 kHz.

These runs were on the 320 um upper pair with the full-size bank units
(revision b2e98a4 and the cell above). On the merged core of revision
a7985fe (400 um upper pair, bank units at 0.76) the sign-off run gives a
step of 387.5 to 463.1 kHz at ff_hot, 388.8 to 501.4 kHz at ff_cold,
412.7 to 522.7 kHz at ss_cold, 415.6 to 527.7 kHz at tt and 424.4 to
512.8 kHz at ss_hot, with the switch gate at 90.0 % at ss_cold (datastep
bench, extracted). Both data-step rows are met.

Off rail and symmetric core
---------------------------

The review of the drawn core found the bank's off rail collapsing on code
edges (R20) and about 0.3 pF more on da than on db (R21). Figures below
come from the committed benches on the merged extraction of finsco_core,
with the other blocks as schematics, unless a line says otherwise.

- **The off rail collapsed on code edges (R20).** The secondary switch
  nodes and the twins were pulled up to a 7/8 vdd rail, a res_high_po
  divider of about 32.5 kohm on 6.4 pF. On revision 215550e (stress
  bench, ss_cold, 1.1 V) it fell from 0.985 to 0.84 V on the 0 to 15
  edge and kept falling to 0.76 V after the 15 to 0 edge, 228 mV in all
  on 1 ns averages, and the off switch nodes swung down to -0.66 V. A
  copy of that bench with an ideal 7/8 vdd source on the rail, which is
  not committed, showed why: the source gave 1.6 pC on the 0 to 15 edge
  and 1.4 pC on the 15 to 0 edge, 200 to 310 uA over the first 2 to
  3 ns, through the biass and cancel inverters. A reservoir alone would
  need about 75 pF for 20 mV, and 30 pF beside a 2 kohm divider still
  moved 48 mV in the same copy. Fix: the biass and cancel pull-ups draw
  from vdd, so every edge takes its charge from the supply, and the
  divider and its decap are gone. The core is 75 um shorter.
- **The off secondary nodes now peak closer to the stress limit.** At
  vdd instead of 7/8 vdd, an off secondary node at 1.1 V swings about
  0.82 V about vdd. It reaches 1.950 V at ss_cold during the wake and
  1.947 V on the 0 to 15 edge (stress bench, ss_cold at 1.1 V), against
  about 1.81 V on a rail that held. M2's gate still sets the worst pair
  (2.124 V), and the regulated tank rail that brings both down is the
  next change. At 0.9 V the settled trough of an off node is higher than
  before, since the rail no longer sits below the supply.
- **An off node dips at turn-off whatever its pull-up.** When a bit turns
  off, its pull-downs release the switch nodes at vss. Each node already
  swings with its winding while its bias resistor lifts it over about
  3.5 ns, so its junction clamps the trough near -0.6 V for a few ns.
  off_node_min_v counts that dip and off_node_settled_v leaves out the
  first 20 ns after each turn-off. Attempts, each on the stress bench at
  ss_cold and 1.1 V on the extraction:

  1. The ideal 7/8 vdd source of the copy above: -0.665 V, 1.7 ns after
     the 15 to 0 edge, on the earlier core.
  2. Pull-ups from vdd (the fix above): -0.671 V, settled +0.281 V, on
     the symmetric core.
  3. A precharge path on every switch node in the same copy, two series
     pfets from vdd gated by the code pin and by biass, which conduct
     only between the code pin's fall and the bias driver's rise: 16 to
     64 um a secondary node and 64 to 256 um a primary node gave
     -0.447 V, and a quarter of those widths -0.614 V, on the earlier
     core with the rail at vdd.

  The window in which a precharge can act is two inverter delays, so it
  would need hundreds of um of pfet a bit and mA of edge current. Holding
  a switch on while its nodes are lifted leaves every unit partly on,
  which nearly stopped the tank once (Corners and the review of the
  first circuit). The row
  stands in signoff/pending under bank:off_node_min.
- **Cuts came out a grid step narrow.** With one pull-up well in the
  driver rows, a tap strip's contact pitch was no longer a multiple of
  the 5 nm grid, and two licons came out 0.165 um wide (KLayout licon.3,
  Magic licon.1). Fix: a cut's corner is snapped once and its side added.
- **Magic counted every vdd diffusion on one dummy (R21).** A device whose
  drain and source sit on one net gets one terminal's area, and the other
  terminal takes the whole net's diffusion, taps included, so an
  upper-pair dummy with its bulk on da carried as = 294.7 um2 and
  ps = 1702 um. Fix: every end dummy is shorted to its own group's source.
  The shorted dummies still carry a lump of 89.1 um2 on each of da and db,
  equal on both sides.
- **The upper pair gave da two end wells and db one middle well.** Fix:
  four equal p-wells A B B A over the deep n-well, 40 fingers each with
  end dummies and taps on both sides, each body on its own source.
- **The bank's b side did not mirror its a side.** The b-side top plates
  sat on the switch nodes, so the bottom-plate column loaded db and gb
  directly, about 6 fF more from db to vss and 8.6 fF of gate-bar
  coupling. Fix: the b-side MIMs have their top plates on db and gb, and
  the b side is drawn as the mirror of the a side.
- **Row bars and gate bars loaded one side more.** da's bar sat beside
  the vdd bar (11.4 fF more to vdd) and db's beside ga's gate bars, ga's
  bar ran twice as far as gb's, and both of ga's bars sat at outer edges.
  Fix: the supply bar sits mid-row with da and db at equal distances,
  both gate bars span the whole row, and the tail's gate bars swap sides
  so that each gate has one outer and one inner bar.

- **Code 15 missed 2.40 GHz at ff, 0.9 V, 70 C.** The symmetric core
  lifted the whole range by 1.6 to 1.9 %, and the lower supply lifts the
  carrier a few MHz more, so code 15 read 2.4022 GHz at that crossing with
  low passives (range bench on revision 39b47bd). The locked corners pair
  fast process with 1.1 V only, and make crossed had not been run on the
  symmetric core. Fix: every bank MIM, primary, secondary and twin, grows
  by 1.3 % in side (2.7 % in area), which keeps the bank binary. Code 15
  now reads 2.3922 GHz there, code 0 moves by 3 MHz, and the smallest data
  step at that crossing is 381.8 kHz at code 3 (range and datastep benches
  on revision 7f8804f). A first cut with 6.2 % more area read 2.3789 GHz,
  but it pulled code 0 down by 7.1 MHz, and codes 0 to 3 carry the
  smallest data step there. The row coarse_low_fast_low_supply of
  signoff/finsco.toml holds code 15 at that crossing.

Model
-----

The model in finsco/ has two command benches. noise estimates the phase
noise at 3 MHz from one steady cycle of the extracted core, and model
compares the frequency at every code with the transistors. Figures below
come from those benches on the merged extraction of finsco_core with the
other blocks as schematics, at the revisions named. The first three items
come from prototypes of the model bench at tt that were not committed.

- **The planned capacitance weighting missed 0.5 %.** Each device
  capacitance weighted by C[0] - C[2] against the tank's phase put the
  frequency 0.45 to 1.15 % low at tt.
  Cause: single-ended, da and db are half-wave shaped and carry a large
  second harmonic, so a capacitance driven from them does not see the
  V cos(phi) that C[0] - C[2] assumes. Fix: each column of a device's
  capacitance matrix is weighted by the waveform of its own terminal,
  the fundamental of x dv/dphi over the fundamental of dv/dphi, which is
  C[0] - C[2] for a cosine drive.
- **Conductances weighted by G[0] - G[2] did not balance the tank.** With
  g_m and g_ds weighted that way at tt, the conductance left over at the
  model's frequency was +13.8 mS against about 3.7 mS of tank loss,
  because M1's triode g_ds is counted while da sits flat near vss.
  Rebuilding the channel current from g_m and g_ds missed 20 % of M1's
  quadrature current, and codes 0 to 2 came out 0.96 to 0.98 % low.
  Fix: the model takes the fundamental of the drain current saved over
  the cycle. The conductance left over is now under 0.15 mS.
- **The Groszkowski closed form does not fit this core.** Added to the
  in-phase current, -1/(8 Q^2) for a square current left tt within
  0.5 % (+0.22 to +0.39 %) but missed at ss_cold (-0.70 %), ss_hot
  (-0.69 %) and ff_hot (+1.16 %). Cause: the theorem assumes a
  memoryless one-port, and M1 and M2 are driven from the secondary.
  Fix: the harmonic shift comes from the quadrature part of the channel
  current over the same cycle, with the closed form printed beside it
  (-35.1 MHz against -33.4 MHz at tt, code 0). The transient's period
  and crossings never enter the model's frequency.
- **Walk runs that started from an enable edge read a dead tank.** At
  ss_cold the bias took about 60 ns, and codes 0, 1, 8 and 9 were read
  before the tank had started (84 % error). Steady oscillation also costs
  1.3 to 1.45 s of CPU a ns, and that design took 8.4 and 8.6 minutes a
  corner at tt. Fix: each walk run starts with en high from the
  operating point, the bias latch set stopped by a .nodeset, and a 20 fC
  kick that fills the tank within 5 ns. The bench now takes 5.1 to 6.4
  minutes of ngspice CPU a corner run alone (revision 1b32d34), and 8.9
  to 9.2 in the sign-off run of revision fb5ae26, where it shared the
  cores with the rest of the run.
- **The noise bench's tank was not steady after an enable edge.** At
  ss_hot it settled only near 40 ns, with vb still 35 mV low. Fix: en is
  high from the start, so vb starts at its final level, and one 0.4 pC
  kick starts the tank. The bench fails if the amplitude moves more than
  1 % across its cycle window or if vb starts more than 2 mV from the
  operating point of its .noise run.
- **The AC-only frequencies choose the wrong code.** Against the
  transistors they read 0.5 to 2.0 % low at tt and ss and 0.8 to 1.1 %
  high at ff_hot, one or two codes. Fix: the noise bench runs the code
  nearest 2.44 GHz on that curve, moves the curve to the carrier it
  measures, and runs again if another code is then nearer.
- **vb's noise sets the phase noise.** The total is -118.0 to -118.6
  dBc/Hz at 3 MHz, of which the core gives -130.3 to -132.4 and the vb
  path -118.2 to -118.8 (noise bench at every corner, revision 96d6bb8).
  vb moves the carrier by -468 to -593 MHz/V and carries 8.6 to 11.1
  nV/sqrt(Hz) at 3 MHz. At tt about half of that noise power comes from
  the testbench's reference mirror and half from the replica. The
  phase_noise row holds by about 3 dB. The stretch row (-120) is missed
  at every corner and is not fixed here.
- **The tail pair's triode loading dominates the noise factor.** F_loss
  is 6.6 to 11 against about 1.6 in Babaie et al., "A Fully Integrated
  Bluetooth Low-Energy Transmitter in 28 nm CMOS With 36% System
  Efficiency at 3 dBm", section II-C, because M1 and M2 reach up to
  136 mS of g_ds in deep triode. Eq. (5) counts that conductance across
  the tank while the same device clamps one side of it, so the sin(phi)
  sensitivity probably overstates it and the core term is pessimistic.
  The kit's channel noise in deep triode is only about 0.6 of 4kT g_ds,
  so gamma is taken as the drain noise in excess of 4kT g_ds, weighted
  over the cycle. The tail pair's gamma is then small and can be
  negative (-0.57 at ff_cold), while F_loss plus F_active equals the
  devices' own .noise weighted by the sensitivity function.
- **The planned primary-loss fault lowers the phase noise.** With
  rprimary typed four times too large the noise bench read -119.7 to
  -120.5 dBc/Hz against -118.0 to -118.6 without it, and factors of 2 to
  80 at ss_hot read -118.6 to -124.8 (revision 96d6bb8). The core term
  rises from -130.3 to -124.7 dBc/Hz over that range, but the carrier's
  sensitivity to vb falls from -551 to -65 MHz/V as the primary's Q
  falls, so the bias term drops faster. The fault stays in as planned,
  listed in signoff/pending as not caught. The caught fault on the row
  is the large vb decap typed with m=1 in place of m=4, which read
  -113.70 dBc/Hz at ss_hot, -114.42 at ss_cold, -114.71 at tt, -114.95
  at ff_hot and -115.82 at ff_cold, with the oscillator running at every
  corner.

The sign-off run of revision fb5ae26 judges both model rows at every
corner. model_agreement reads 0.026 % at ff_hot, 0.071 % at ff_cold,
0.109 % at tt and ss_hot and 0.199 % at ss_cold, and every code reads a
little high, about 0.05 % of it from the 5 ps step of the transistor
runs. phase_noise reads -117.97 dBc/Hz at ss_hot to -118.57 at ff_cold,
at codes 5 to 11, with the noise factor at 9.7 to 11.0 dB and the tank Q
at 10.9 to 12.1. The fault bias_decap is caught at ss_hot (-113.71),
ss_cold, tt and ff_hot, and primary_loss reads -120.0 to -120.8 dBc/Hz,
so it stays listed as not caught.
