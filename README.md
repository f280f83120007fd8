# finsco

finsco is the 2.4 GHz local oscillator of a Bluetooth Low Energy radio on
SKY130. It is a switching current-source LC oscillator after Babaie et al.,
"A Fully Integrated Bluetooth Low-Energy Transmitter in 28 nm CMOS With 36%
System Efficiency at 3 dBm" (section II): a cross-coupled NMOS pair whose
tail is a second NMOS pair, both driven from the secondary of a 1:2 step-up
transformer, so the tail gates swing beyond the rail. finsco raises ready
within 150 ns of enable on a 0.9 to 1.1 V rail at 0 to 70 C, and is then
modulated open loop by one small capacitor step. Ready marks the tank's
swing only. The carrier still settles after it while vb recovers, so a
packet sent open loop from the ready edge starts on a drifting carrier.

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

The Python model in finsco/ has two command benches of its own. noise
estimates the phase noise at 3 MHz from one steady cycle of the
oscillator (Babaie et al., section II-C and eq. (1)), with the devices'
noise from .noise, and adds vb's noise through the carrier's sensitivity
to vb. model solves the transformer two-port (section II-E) at every
code, with capacitances from AC of the IP less its transformer weighted
over the steady cycle, and compares it with the transistors. The design
notes (Model) record the attempts behind each part.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.1 V rail and ground |
| en | in | enable; low is sleep, with vb and the detector's hold node at vss. en must be held low while vdd ramps and until vdd is within 0.9 to 1.1 V, and enable to ready counts from its rising edge after that. With en high through the ramp, the bias stop latch powers up stopped, the fast start never fires, vb charges from iref alone and ready comes late |
| code3 to code0 | in | coarse code, static during a packet; 0 is the highest frequency |
| data | in | data bit; high raises the frequency by the step |
| iref | in | 10 uA into the pin from a pfet_01v8 mirror on vdd; the pin sits at least 0.15 V below vdd at ss_cold |
| vthr | in | ready threshold, 0.25 V at every corner |
| ready | out | logic level, loaded by one logic input. High means the tank swings the PA drivers. It says nothing of the carrier, which still settles after ready while iref brings vb the rest of the way |
| lo_p, lo_n | out | PA-driver inputs |

## Results

The table below is the results table of doc/datasheet.md, which `make
datasheet` writes from the last sign-off run and from make model's runs
(Set-up, below). Each cell is in the row's unit, and each row names its
bench, its view and its run: ext. is the drawn core as extracted (merged
extraction, below) with the other blocks as schematics, sch. is the
schematic, and model is the Python model. Benches are run alone with
`signoff sim signoff/finsco.toml BENCH --corner CORNER`. The datasheet
adds the key parameters, pulling, the start-up time per code and the
plots.

<!-- Results table generated by finsco/datasheet.py (make datasheet) -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status | Bench, view, run |
|---|---|---|---|---|---|---|---|---|
| `ready_time` enable to ready | at most 150 ns | 30.0 | 93.6 | 52.9 | 18.6 | 20.1 | met | startup, ext., S1 |
| `ready_time` on the schematic |  | 27.5 | 91.8 |  |  |  |  | startup, sch., M2 |
| `ready_time_mismatch` enable to ready, untrimmed mismatch | at most 150 ns | 28.0 to 32.0 (20 samples) |  |  |  |  | met | startup, ext., S1 |
| `loop_gain` small-signal loop gain at resonance, worst code | at least 2.5 | 3.52 (M4) | 3.84 | 3.27 |  |  | met | loopgain, ext., S1 |
| `loop_gain` on the schematic |  | 3.69 | 4.01 |  |  |  |  | loopgain, sch., M2 |
| `function_typical` PA-driver swing after ready, every code, share of vdd | at least 90 % | 100.0 |  |  |  |  | met | typ, ext., S1 |
| `function` PA-driver swing after ready, share of vdd | at least 90 % | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | met | startup, ext., S1 |
| `function_mismatch` PA-driver swing after ready, untrimmed ready threshold | at least 90 % | 100.0 in all 20 samples |  |  |  |  | met | startup, ext., S1 |
| `coarse_low` frequency at the highest-capacitance code | at most 2.4 GHz | 2.3088 | 2.2322 | 2.2457 | 2.3720 | 2.3838 | met | range, ext., S1 |
| `coarse_low` on the schematic |  | 2.4810 | 2.3889 |  |  |  |  | range, sch., M2 |
| `coarse_high` frequency at the lowest-capacitance code | at least 2.48 GHz | 2.5896 | 2.5613 | 2.5728 | 2.6052 | 2.6169 | met | range, ext., S1 |
| `coarse_high` on the schematic |  | 2.9429 | 2.9224 |  |  |  |  | range, sch., M2 |
| `data_step_min` smallest data step over every code | at least 375 kHz | 449.2 | 441.8 | 431.6 | 399.6 | 385.3 | met | datastep, ext., S1 |
| `data_step_max` largest data step over every code | at most 625 kHz | 526.2 | 507.5 | 511.6 | 474.4 | 466.2 | met | datastep, ext., S1 |
| `terminal_voltage` largest voltage across any MOS terminal pair at 1.1 V | at most 1.95 V | 2.063 | 2.123 | 2.090 | 2.037 | 2.038 | missed | stress, ext., S1 |
| `phase_noise` model estimate at 3 MHz from 2.44 GHz | at most -115 dBc/Hz | -118.2 | -118.2 | -118.0 | -118.6 | -118.1 | met | noise, model, S1 |
| `power` total power after ready | at most 5 mW | 2.38 |  |  |  |  | met | startup, ext., S1 |
| `model_agreement` model against transistors, frequency, worst code | at most 0.5 % | 0.12 | 0.20 | 0.11 | 0.07 | 0.03 | met | model, model, S1 |
| `phase_noise_stretch` model estimate at 3 MHz from 2.44 GHz | at most -120 dBc/Hz (stretch) | -118.2 | -118.2 | -118.0 | -118.6 | -118.1 | missed (stretch) | noise, model, S1 |
| `pushing_stretch` supply pushing, magnitude | at most 40 MHz/V (stretch) | 23.0 | 10.9 | 12.3 | 61.8 | 66.9 | missed (stretch) | pushing, ext., S1; read over 80 cycles from 115 ns after enable, while vb still settles |

Loop gain is the negative conductance of the two pairs over the primary's loss conductance at resonance, Gn / (Gn + Re Y) with Gn = (A0 gm1 + (A0 - 1) gm3) / 2, where Y is the primary's admittance with the loop closed, read where Im Y = 0 (Babaie et al., section II-C). It is not a return ratio at one loop break. M3 and M4 have their sources on the tank, so a break at their gates counts them as loss and reads lower.

Runs: S1 is the sign-off run (`signoff run signoff/finsco.toml`) of revision b0d2884; M2 and M4 are make model's runs of revision b0d2884. doc/datasheet.md lists every run with its folder.
<!-- End of the generated results table -->

The unmet rows stand in signoff/pending with their reasons. The bank's
off-node pull-ups draw from vdd, and the core is drawn symmetric (design
notes, Off rail and symmetric core). In the sign-off run of revision
b0d2884, M2's gate-to-drain pair reaches 2.123 V at ss_cold, and the
worst pair at ff is the PA-driver pfet's gate to source (2.039 V), which
the regulated tank rail is also to bring down. Code 15 reads 2.3838 GHz
at ff_hot, and 2.3922 GHz at ff_hot on 0.9 V, where it sits highest
(row coarse_low_fast_low_supply of signoff/finsco.toml). The data switch
gate reaches 89.4 % of vdd as a read window opens at ss_cold and 99.7 to
99.9 % elsewhere (datastep bench, switch_gate_pct).

The bank's own figures from the same run are below. rail_step_mv reads
the supply that the off switch nodes are pulled up to, which is vdd and
so does not move in these benches. off_node_min_v includes the first few
ns after a bit turns off, and off_node_settled_v leaves out the first
20 ns. The aim of -0.1 V or more is met only by the settled figure
(signoff/pending). swing_imbalance_pct is the difference of the
single-ended peak-to-peak swings of da and db over their mean.

| Figure | Aim | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| rail_step_mv | 20 max | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | startup, stress |
| off_node_min_v | -0.1 min | -0.607 | -0.589 | -0.576 | -0.595 | -0.585 | startup |
| off_node_min_v at 1.1 V | -0.1 min | -0.628 | -0.676 | -0.658 | -0.598 | -0.580 | stress |
| off_node_settled_v | | 0.304 | 0.062 | 0.222 | 0.388 | 0.390 | startup |
| swing_imbalance_pct | 1 max | 0.015 | 0.016 | 0.022 | 0.012 | 0.014 | range |
| null_khz | 50 | 168.5 | 291.1 | 645.6 | 36.1 | 136.2 | datastep |
| null_vb_mv | | 0.300 | 0.674 | 1.203 | 0.079 | 0.272 | datastep |

The drift with data held (null_khz) is vb's recovery. It is largest at
the first codes of each half of the walk, where vb still moves by up to
1.20 mV between the two data-low windows (ss_hot, code 0), at 370 to
610 kHz of carrier a mV. Codes 4 to 7 and 12 to 15 drift by 46 kHz or
less, except where vb still moves by 0.19 to 0.59 mV, at codes 6 and 14
at ss_cold (205.9 and 217.5 kHz), code 7 at tt (148.3 kHz) and code 15
at ff_hot (91.3 kHz).

Other figures of that run (startup bench): vb sits 161.9 mV and the
iref pin 157.8 mV below vdd at ss_cold. vb overshoots its settled value
by at most 6.9 mV at wake over the corners (ff_cold) and 16.1 mV over the
samples. The tank is at 0.85 to 1.10 V when ready rises over the
corners, and at 977.7 to 988.6 mV over the samples at tt, which is the
spread of the untrimmed ready threshold. vb moves by 9.2 to 14.2 mV on
the code edges over the corners and by 9.0 to 18.5 mV over the samples,
taken on 1 ns averages. The typ bench at tt walks code 0 to code 15 from
2.586 to 2.304 GHz, draws 2.35 mA and reads ready at 29.1 ns. It runs at
a 10 ps step, which reads about 0.2 % low against the range bench's
5 ps.

The whole of `.ci/run` on a clean clone of revision b0d2884 took 15 min
43 s on 8 cores (100 CPU-minutes of user time), 12.2 minutes of it in
the spec check of signoff/finsco.toml and 2.3 in its faults, against a
30-minute aim. The machine was faster than in earlier runs. The model
bench took 2.3 minutes of ngspice CPU a corner there, against 5.1 to 6.4
run alone on the machine of the earlier runs, where clean clones of
revisions fb5ae26 and 3c3735c took 54 min 22 s and 40 min 56 s (368 and
274 CPU-minutes), and so a slower machine can still miss the aim.

### Corners

`make corners` repeats the typ run at the other four corners and runs
the wake and pulling benches. The figures below are on the extracted
core: typ at tt from the sign-off run of revision b0d2884, and typ at the other
four corners, wake and pulling from the same commands that `make
corners` runs, on revision 7f8804f. The mismatch run of start-up in
`make corners` is the sign-off run's 20 samples above.

| Corner | Ready | Code 0 | Code 8 | Code 15 | Tank peak | Current | PA-driver swing |
|---|---|---|---|---|---|---|---|
| tt | 29.1 ns | 2.586 GHz | 2.419 GHz | 2.304 GHz | 995 mV | 2.35 mA | 100 % |
| ss_cold | 91.0 ns | 2.558 GHz | 2.359 GHz | 2.228 GHz | 894 mV | 2.23 mA | 100 % |
| ss_hot | 48.9 ns | 2.569 GHz | 2.368 GHz | 2.236 GHz | 879 mV | 2.21 mA | 100 % |
| ff_cold | 18.3 ns | 2.601 GHz | 2.465 GHz | 2.369 GHz | 1099 mV | 2.54 mA | 100 % |
| ff_hot | 19.0 ns | 2.613 GHz | 2.476 GHz | 2.380 GHz | 1089 mV | 2.56 mA | 100 % |

The wake bench finds no early ready at any corner after sleeps of 3, 5,
8, 12 and 20 ns, and the slowest wake after a sleep takes 29.9 ns at tt,
92.4 ns at ss_cold, 51.9 ns at ss_hot, 18.9 ns at ff_cold and 21.8 ns at
ff_hot.

The pulling bench holds code 8 and moves each PA-driver load from 20 to
40 fF, then the driver supply by 50 mV either way. It reads 80 cycles
from 125 ns after enable, while vb still settles, so its figures are
those of the carrier early in the wake and not of a packet sent once vb
has settled, where pulling was not read. The carrier moves by 329.6 kHz
with the load and 124.5 kHz with the supply at tt, 258.0 and 111.6 kHz
at ss_cold, and 368.3 and 130.4 kHz at ff_hot. The PA-driver
bench shows what the driver needs, on its own: at ss_cold an ideal 0 to
vdd square at 2.44 GHz swings it 7.9 % of vdd, a 0.9 V peak-to-peak
square at 2.68 GHz 26.3 % at best, and a sine of 0.90 V peak about 0.3 V
91.7 % (50.7, 62.0 and 100 % at tt; padriver bench, revision a363157).

### Crossed corners

`make crossed` runs the loopgain, range, startup, stress and datastep
benches where process, supply, temperature and passives cross in ways
the locked corners do not pair (benches/crossed.toml, extracted core,
revision 7f8804f). No block stopped working there. What it found beyond
the locked corners' misses is listed in signoff/pending under crossed.

| Crossing | Ready | Swing | Loop gain | Code 15 / code 0 | Stress | Data step |
|---|---|---|---|---|---|---|
| ss, 1.1 V, 0 C, high passives | 32.7 ns | 100 % | 4.32 | 2.230 / 2.561 GHz | 2.123 V | 509.8 to 596.6 kHz |
| ff, 0.9 V, 70 C, low passives | 36.1 ns | 100 % | 2.49 | 2.392 / 2.626 GHz | 1.733 V | 381.8 to 452.2 kHz |
| ss, 0.9 V, 0 C, low passives | 73.3 ns | 100 % | 4.22 | 2.372 / 2.603 GHz | 1.903 V | 361.5 to 416.9 kHz |
| ff, 1.1 V, 70 C, high passives | 42.6 ns | 100 % | 2.50 | 2.244 / 2.579 GHz | 2.043 V | 500.1 to 596.5 kHz |

Both range rows hold at every crossing. Code 15 sits highest at ff,
0.9 V, 70 C, which the row coarse_low_fast_low_supply of
signoff/finsco.toml also judges in every sign-off run. The stress row
misses at both 1.1 V crossings, as at the locked corners. The data step
is low at ss with low passives, 361.5 kHz at code 2 with codes 0 to 3
and 7 under 375 kHz, where the data switch gate reaches 89.1 % of vdd as
a read window opens. The loop gain at ff, 0.9 V, 70 C is 2.49, below the
2.5 that the specification binds at slow process only, while ready still
rises in 36 ns. At ss with low passives the iref pin sits 149.4 mV below
vdd, just short of the 0.15 V compliance, and vb overshoots by 17.3 mV
at wake.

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
3.96 at ss_cold and 3.37 at ss_hot (core_loopgain bench, limit 2.5).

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
| da / db | 239.25 / 239.25 um2 | 1545.70 / 1545.70 um | 255.46 / 254.91 fF |
| ga / gb | none | none | 72.17 / 72.17 fF |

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
make model     # the model at every corner on the last sign-off run's netlists, with the schematic views,
               # pulling, loop gain at tt and the enable-to-ready waveform, into build/model
make datasheet # doc/datasheet.md, its plots and the results table above, from the sign-off run and build/model
```

The datasheet is regenerated after a sign-off run (`make test`) with
`make model datasheet`. make model takes the corner headers and netlists
that the run left under build/signoff/finsco/spec, reruns the noise and
model commands on them, and fails if any of its runs fails. It runs two
jobs at a time (MODEL_JOBS), and `PARTS=...` runs some of its parts
alone (commands, waveform, schematic, schematic_startup, pulling,
loopgain). make datasheet
then rewrites doc/datasheet.md, doc/datasheet_*.png and the results
table above. A figure that no run made is printed as missing with its
reason. `BUILD=DIR` reads the sign-off run of another checkout's build
folder.

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with
numpy, scipy, matplotlib and pytest, the klayout Python module (in
$PYTHON_EXE here), Magic and netgen, and signoff, the project's sign-off
command. Only a run that ends in SIGNOFF PASS is signed off. Items not yet met stand in
signoff/pending with their reasons, and `make test` prints that list.
