# finsco

finsco is the 2.4 GHz local oscillator of a Bluetooth Low Energy radio on
SKY130. It is a switching current-source LC oscillator after Babaie et al.,
"A Fully Integrated Bluetooth Low-Energy Transmitter in 28 nm CMOS With 36%
System Efficiency at 3 dBm" (section II): a cross-coupled NMOS pair whose
tail is a second NMOS pair, both driven from the secondary of a 1:2 step-up
transformer, so the tail gates swing beyond the rail. finsco raises ready
within 150 ns of enable on a 0.9 to 1.1 V rail at 0 to 70 C, and is then
modulated open loop by one small capacitor step.

```
            en, iref                 vthr, en
               |                        |
          finsco_bias --vb--+     finsco_detector --> ready
                            |        ^      ^
   da, db (primary)   finsco_xfmr    |      |
   +--------------+   1:2, centre   ga      gb (secondary)
   | finsco_core  |<->  tap vb  <->-+------+--------------+
   | M1 to M4     |                 |                     |
   | finsco_bank  |<-- code[3:0]    +--> finsco_buffer --> lo_p, lo_n
   | finsco_mod   |<-- data                                 (PA drivers)
   +--------------+
```

| Block | Contents |
|---|---|
| finsco_core | tail pair M1, M2 (gates cross-coupled through the transformer) and upper pair M3, M4 (gates on their own side, bodies tied to their sources in p-wells over deep n-well), the bank and the data step; ports da, db, ga, gb and vb face the transformer |
| finsco_bank | 4-bit binary MOS-switched MIM bank, each bit split between primary and secondary, with twin MIMs that cancel the secondary units' common-mode charge at vb on a code edge |
| finsco_mod | data step by capacitive division of identical MIM units, its ratio set by code[3:2] |
| finsco_bias | vb from iref through a replica of M1 on 10.7 pF, with a fast start that stops below the final value |
| finsco_xfmr | lumped transformer, 3 nH primary of Q 10, n = 2, k = 0.7 (never drawn) |
| finsco_buffer | MIM coupling from each secondary end to its PA-driver input, biased at 0.35 vdd |
| finsco_detector | source-follower peak rectifier, five-transistor comparator against vthr, ready inverter |

The specification names a common-source buffer. finsco couples the
secondary to the PA drivers through MIM instead, because no rail-bounded
output can swing the specified driver (pfet_01v8 4/0.15, nfet_01v8_lvt
2/0.15, 20 fF) at ss_cold: a 0.9 V peak-to-peak square at 2.68 GHz swings
it 26 % of vdd at best, while the secondary, which swings beyond both
rails, can drive it fully (padriver bench, ss_cold, schematic). The cost is
reverse isolation, so the carrier moves with the driver's load and supply
(pulling, below).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.1 V rail and ground |
| en | in | enable; low is sleep, with vb and the detector's hold node at vss |
| code3 to code0 | in | coarse code, static during a packet; 0 is the highest frequency |
| data | in | data bit; high raises the frequency by the step |
| iref | in | 10 uA into the pin from a pfet_01v8 mirror on vdd; the pin sits at least 0.15 V below vdd at ss_cold |
| vthr | in | ready threshold, 0.25 V at every corner |
| ready | out | logic level, loaded by one logic input |
| lo_p, lo_n | out | PA-driver inputs |

## Results

Every figure in this table is from the sign-off run of `make test` on a
clean clone of revision 1994d5e. The chip benches simulate the drawn
core as extracted (merged extraction, below) with the other blocks as
schematics. Benches are run alone with
`signoff sim signoff/finsco.toml BENCH --corner CORNER`.

| Row | Limit | Result (extracted core) | Worst corner | Bench |
|---|---|---|---|---|
| enable to ready | 150 ns max | 18.5 to 93.5 ns | ss_cold | startup |
| enable to ready, 20 mismatch samples | 150 ns max | 27.6 to 32.1 ns | tt | startup |
| loop gain at resonance, worst code | 2.5 min | 3.87 (ss_cold), 3.30 (ss_hot) | ss_hot | loopgain |
| PA-driver swing, code walk at tt | 90 % min | 100 % | tt | typ |
| PA-driver swing while ready is high | 90 % min | 100 % at every corner | | startup |
| PA-driver swing, 20 mismatch samples | 90 % min | 100 % in every sample | tt | startup |
| frequency at code 15 | 2.40 GHz max | 2.243 to 2.394 GHz | ff_hot | range |
| frequency at code 0 | 2.48 GHz min | 2.564 to 2.620 GHz | ss_cold | range |
| smallest data step | 375 kHz min | 391.6 kHz at ff_hot, 401.4 at ff_cold, 433.2 at ss_hot, 435.6 at ss_cold, 447.2 at tt | ff_hot | datastep |
| largest data step | 625 kHz max | 470.4 to 531.7 kHz | tt | datastep |
| MOS terminal pair at 1.1 V | 1.95 V max | 2.124 V at ss_cold, 2.038 to 2.091 V at the other corners, **unmet** | ss_cold | stress |
| phase noise at 3 MHz | -115 dBc/Hz max | not built (model) | | noise |
| total power at tt | 5 mW max | 2.38 mW | tt | startup |
| model against transistors | 0.5 % max | not built (model) | | model |
| supply pushing (stretch) | 40 MHz/V max | 11.6 to 67.5 MHz/V, over at ff_cold (62.0) and ff_hot (67.5) | ff_hot | pushing |

The unmet rows stand in signoff/pending with their reasons. Since
revision a7985fe the bank's off-node pull-ups draw from vdd instead of a
7/8 vdd divider, and the core is drawn symmetric (design notes, Off rail
and symmetric core). The symmetric core lifts the whole range by 1.6 to
1.9 %, so code 15 at ff_hot now sits 6.3 MHz under its limit, and the
larger secondary swing lifts M2's gate-to-drain pair to 2.124 V at
ss_cold. The
worst pair at ff is the PA-driver pfet's gate to source (2.039 V), which
the regulated tank rail is also to bring down. The data switch gate
reaches 89.4 % of vdd as a read window opens at ss_cold and 99.7 to
99.9 % elsewhere (datastep bench, switch_gate_pct).

The bank's own figures from the same run are below. rail_step_mv reads
the supply that the off switch nodes are pulled up to, which is vdd and
so does not move in these benches. off_node_min_v includes the first few
ns after a bit turns off, and off_node_settled_v leaves out the first
20 ns; the aim of -0.1 V or more is met only by the settled figure
(signoff/pending). swing_imbalance_pct is the difference of the
single-ended peak-to-peak swings of da and db over their mean.

| Figure | Aim | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| rail_step_mv | 20 max | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | startup, stress |
| off_node_min_v | -0.1 min | -0.598 | -0.588 | -0.576 | -0.596 | -0.576 | startup |
| off_node_min_v at 1.1 V | -0.1 min | -0.634 | -0.671 | -0.653 | -0.586 | -0.567 | stress |
| off_node_settled_v | | 0.312 | 0.070 | 0.227 | 0.396 | 0.397 | startup |
| swing_imbalance_pct | 1 max | 0.012 | 0.012 | 0.019 | 0.012 | 0.015 | range |
| null_khz | 50 | 169.0 | 273.3 | 710.1 | 29.5 | 133.7 | datastep |
| null_vb_mv | | 0.296 | 0.646 | 1.229 | 0.086 | 0.262 | datastep |

The drift with data held (null_khz) is vb's recovery. It is largest at
the first code after the wake, where vb still moves by up to 1.23 mV
between the two data-low windows (ss_hot), at 350 to 580 kHz of carrier
a mV. Codes 4 to 7 and 12 to 15, read once vb has recovered from the
wake, drift by 35 kHz or less, except at ss_cold after the edges that
turn bit 1 on and bit 0 off (codes 6 and 14, 215.8 and 212.8 kHz with vb
moving 0.55 and 0.58 mV).

Other figures of the same run (startup bench): vb sits 161.9 mV and the
iref pin 157.8 mV below vdd at ss_cold. vb overshoots its settled value
by at most 7.2 mV at wake over the corners (ff_cold) and 16.4 mV over the
samples. The tank is at 0.85 to 1.10 V when ready rises over the
corners, and at 976.0 to 989.1 mV over the samples at tt, which is the
spread of the untrimmed ready threshold. vb moves by 9.1 to 14.0 mV on
the code edges over the corners and by 8.4 to 18.0 mV over the samples,
taken on 1 ns averages. The typ bench at tt walks code 0 to code 15 from
2.589 to 2.315 GHz, draws 2.35 mA and reads ready at 29.0 ns; it runs at
a 10 ps step, which reads about 0.2 % low against the range bench's
5 ps.

The whole of `.ci/run` took 44 min 51 s on 8 cores (311 CPU-minutes of
user time), 41.6 minutes of it in the spec check of signoff/finsco.toml,
against a 30-minute aim. Summed over run folders, datastep took 196
process-minutes, 37 of them in the eight codes read again at 9.85 ps,
startup 96, stress 53, range 33, typ 22 and pushing 19. The data-step
runs start two or more ngspice processes each, so up to 13 shared the
eight cores. A second run on a clean clone of revision 26020e1 gave the same
figures in 34 min 2 s (240 CPU-minutes), so the time also varies by
about a quarter from run to run.

### Corners

`make corners` repeats the typ run at the other four corners and runs
the wake and pulling benches. The figures below are on the extracted
core of revision 1994d5e: typ at tt from the sign-off run, and typ at
the other four corners, wake and pulling from the same commands that
`make corners` runs. The mismatch run of start-up in `make corners` is
the sign-off run's 20 samples above.

| Corner | Ready | Code 0 | Code 8 | Code 15 | Tank peak | Current | PA-driver swing |
|---|---|---|---|---|---|---|---|
| tt | 29.0 ns | 2.589 GHz | 2.426 GHz | 2.315 GHz | 996 mV | 2.35 mA | 100 % |
| ss_cold | 90.8 ns | 2.561 GHz | 2.367 GHz | 2.239 GHz | 895 mV | 2.22 mA | 100 % |
| ss_hot | 48.6 ns | 2.572 GHz | 2.376 GHz | 2.247 GHz | 880 mV | 2.20 mA | 100 % |
| ff_cold | 18.1 ns | 2.604 GHz | 2.472 GHz | 2.379 GHz | 1100 mV | 2.54 mA | 100 % |
| ff_hot | 18.8 ns | 2.616 GHz | 2.483 GHz | 2.390 GHz | 1090 mV | 2.56 mA | 100 % |

The wake bench finds no early ready at any corner after sleeps of 3, 5,
8, 12 and 20 ns, and the slowest wake after a sleep takes 29.8 ns at tt,
92.0 ns at ss_cold, 51.6 ns at ss_hot, 18.8 ns at ff_cold and 21.4 ns at
ff_hot.

The pulling bench holds code 8 and moves each PA-driver load from 20 to
40 fF, then the driver supply by 50 mV either way. The carrier moves by
339.1 kHz with the load and 125.3 kHz with the supply at tt, 245.8 and
112.3 kHz at ss_cold, and 370.4 and 123.5 kHz at ff_hot. The PA-driver
bench shows what the driver needs, on its own: at ss_cold an ideal 0 to
vdd square at 2.44 GHz swings it 7.9 % of vdd, a 0.9 V peak-to-peak
square at 2.68 GHz 26.3 % at best, and a sine of 0.90 V peak about 0.3 V
91.7 % (50.7, 62.0 and 100 % at tt; padriver bench, revision a363157).

### Crossed corners

`make crossed` runs the loopgain, range, startup, stress and datastep
benches where process, supply, temperature and passives cross in ways
the locked corners do not pair (benches/crossed.toml, extracted core,
revision a7985fe). No block stopped working there. What it found beyond
the locked corners' misses is listed in signoff/pending under crossed.
These figures predate the bank's vdd pull-ups and the symmetric core,
which lift the range by 1.6 to 1.9 % at the locked corners, and `make
crossed` has not been run again since, so code 15 at the fast crossings
is likely closer to 2.40 GHz than the table shows.

| Crossing | Ready | Swing | Loop gain | Code 15 / code 0 | Stress | Data step |
|---|---|---|---|---|---|---|
| ss, 1.1 V, 0 C, high passives | 33.2 ns | 100 % | 4.15 | 2.202 / 2.517 GHz | 2.068 V | 510.1 to 599.0 kHz |
| ff, 0.9 V, 70 C, low passives | 33.9 ns | 100 % | 2.45 | 2.364 / 2.588 GHz | 1.686 V | 375.6 to 448.9 kHz |
| ss, 0.9 V, 0 C, low passives | 74.7 ns | 100 % | 4.03 | 2.336 / 2.555 GHz | 1.859 V | 359.4 to 428.1 kHz |
| ff, 1.1 V, 70 C, high passives | 45.7 ns | 100 % | 2.48 | 2.223 / 2.544 GHz | 1.997 V | 499.4 to 595.1 kHz |

Both range rows hold at every crossing, and the stress row misses at
both 1.1 V crossings, as at the locked corners. The data step is low at
ss with low passives (359.4 kHz), where the data switch gate reaches
89.7 % of vdd as a read window opens, and just holds at ff, 0.9 V, 70 C.
The loop gain at the two fast, hot crossings is 2.45 and 2.48, below the
2.5 that the specification binds at slow process only, while ready
still rises in 34 and 46 ns. At ss with low passives the iref pin sits
149.3 mV below vdd, just short of the 0.15 V compliance, and vb
overshoots by 17.6 mV at wake.

### Drawn core

finsco_core is drawn by layout/finsco_core.py: M1 and M2 and M3 and M4
each interdigitated in common centroid with end dummies, M3 and M4 in
four equal p-wells A B B A over one deep n-well with every end dummy
shorted to its own source, the bank in mirrored unit rows with the LSB in
the middle and its b side drawn as the mirror of its a side, and the
transformer ports on the top edge. It has no fixed MIM, and since the
bank's pull-ups draw from vdd it has no rail divider or decap either. It
measures 235.94 x 549.84 um (129,728 um2).
`signoff run signoff/finsco_core.toml` in the same run gives zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match,
and a capacitance-only extraction, and ends in SIGNOFF PASS. On the
extracted core with the transformer alone, the loop gain at resonance is
3.99 at ss_cold and 3.40 at ss_hot (core_loopgain bench, limit 2.5).

Magic writes every finger as its own device (1300 MOS in this drawing).
On an earlier drawing with 1198, a range run took 28.7 minutes against
4.8 once merged (ss_hot). `make merged`
merges parallel fingers into one device each (104 MOS) with
finsco/extraction.py, keeping every capacitor, and signoff/finsco.toml
names that netlist. The top level has no wire-load estimates.
`make extracted` then prints the diffusion and the capacitance that the
extraction puts on da against db and on ga against gb
(finsco/symmetry.py), and fails if any pair differs by more than 1 %.

| Pair | Diffusion area | Perimeter | Capacitance |
|---|---|---|---|
| da / db | 239.25 / 239.25 um2 | 1545.70 / 1545.70 um | 254.73 / 254.17 fF |
| ga / gb | none | none | 71.95 / 71.94 fF |

The capacitance column sums the extracted capacitors on each net, and
the diffusion columns count every drain and source on the net or on a
bulk tied to it. The earlier drawing held 444.9 against 147.7 um2 of
diffusion and 256.4 against 268.9 fF on da and db (design notes, Off
rail and symmetric core).

![finsco_core](doc/finsco_core.png)

## Set-up

```
make typ       # the whole oscillator at tt, 1.0 V, 27 C, enable to ready and the code walk
make corners   # typ at the four other corners, the mismatch run of start-up and the ready
               # threshold, repeated wakes at every corner, and pulling
make crossed   # each block's shortest bench where process, supply, temperature and
               # passives cross in ways the sign-off corners do not pair
make layout    # draw the core into build/gds/finsco_core.gds
make merged    # Magic's extraction of the core with its parallel fingers merged
make extracted # the merged extraction, then da against db and ga against gb on it (fails over 1 %)
make pex       # the core's own sign-off (drc, lvs, extraction), then the whole oscillator
make picture   # redraw doc/finsco_core.png from the layout
make test      # Python tests, the layout and its extraction, then signoff run on every configuration, then signoff/pending
```

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with
numpy and pytest, the klayout Python module (in $PYTHON_EXE here), Magic
and netgen, and signoff, the project's sign-off command. Only a run that
ends in SIGNOFF PASS is signed off. Items not yet met stand in
signoff/pending with their reasons, and `make test` prints that list.
