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
| finsco_core | tail pair M1, M2 (gates cross-coupled through the transformer) and upper pair M3, M4 (gates on their own side, bodies tied to their sources in p-wells over deep n-well), a primary trim MIM, the bank and the data step; ports da, db, ga, gb and vb face the transformer |
| finsco_bank | 4-bit binary MOS-switched MIM bank, each bit split between primary and secondary, with twin MIMs that cancel the secondary units' common-mode charge at vb on a code edge |
| finsco_mod | data step by capacitive division of identical MIM units, its ratio set by code[3:2] |
| finsco_bias | vb from iref through a replica of M1, with a fast start that stops below the final value |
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

Figures in this table are from schematic simulation. The start-up,
loop-gain and range rows come from the sign-off run of `make test` on a
clean clone of revision 9f39373, when the chip benches still simulated the
core's schematic with wire-load estimates and a primary trim MIM; the run
was still going when these lines were written, so its mismatch rows list
the samples that had finished. The chip benches now simulate the extracted
core, and its figures are under Drawn core below. Other figures name their bench, corner and
revision; benches are run with
`signoff sim signoff/finsco.toml BENCH --corner CORNER`.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| enable to ready | 150 ns max | 24.2 to 93.7 ns | ss_cold | startup |
| enable to ready, 20 mismatch samples | 150 ns max | 30.9 to 36.9 ns in the 19 samples that had finished | tt | startup |
| loop gain at resonance, worst code | 2.5 min | 3.85 (ss_cold), 3.29 (ss_hot) | ss_hot | loopgain |
| PA-driver swing, code walk at tt | 90 % min | 100 % (revision a363157) | tt | typ |
| PA-driver swing while ready is high | 90 % min | 87.0 % at ss_cold, **unmet**; 97.5 % at ss_hot, 100 % at tt and ff | ss_cold | startup |
| PA-driver swing, 20 mismatch samples | 90 % min | 100 % in the 19 samples that had finished | tt | startup |
| frequency at code 15 | 2.40 GHz max | 2.117 to 2.294 GHz | ff_hot | range |
| frequency at code 0 | 2.48 GHz min | 2.582 to 2.655 GHz | ss_cold | range |
| smallest data step | 375 kHz min | 420.3 kHz at ff_hot, 501.7 at tt, 509.0 at ss_hot (data-step cell 73be3bb on the bank of a363157) | ff_hot | datastep |
| largest data step | 625 kHz max | 591.3 kHz at ss_cold, 578.1 at ss_hot, 567.1 at tt (the same run) | ss_cold | datastep |
| MOS terminal pair at 1.1 V | 1.95 V max | 2.099 V at ss_cold, 2.039 V at ff_cold (revision 56eac31), **unmet** | ss_cold | stress |
| phase noise at 3 MHz | -115 dBc/Hz max | not built (model) | | noise |
| total power at tt | 5 mW max | 2.39 mW | tt | startup |
| model against transistors | 0.5 % max | not built (model) | | model |
| supply pushing (stretch) | 40 MHz/V max | not rerun on this revision | | pushing |

Other figures of the same sign-off run (startup bench): vb sits 160 mV
and the iref pin 156 mV below vdd at ss_cold; vb overshoots its settled
value by at most 20.1 mV at wake over the corners (ff_cold) and 28.0 mV
over the finished samples; the tank is at 0.85 to 1.10 V
when ready rises, and 975.1 to 992.2 mV over the finished mismatch
samples at tt, which is the spread of the untrimmed ready threshold. With the
10.7 pF vb decap of revision 097bb5f, vb moves by 9.9 to 16.5 mV on the code
edges, taken on 1 ns averages, against a design target of 20 mV (startup
bench at every corner, schematic, worst at ss_cold).

The typ bench at tt (revision a363157) walks code 0 to code 15 from 2.633
to 2.202 GHz and wakes in 21.2 ns and again in 22.4 ns after a 20 ns
sleep. The wake bench at ss_cold (revision a363157) found no early ready
after sleeps of 3, 5, 8, 12 and 20 ns, with the second wake at most
63.8 ns. The PA-driver bench shows what the driver needs: at ss_cold an
ideal 0 to vdd square at 2.44 GHz swings it 7.9 % of vdd, a 0.9 V
peak-to-peak square at 2.68 GHz 26.3 % at best, and a sine of 0.90 V peak
about 0.3 V 91.7 % (50.7, 62.0 and 100 % at tt).

Pulling was measured on the first cut only (pulling bench, tt, revision
d0ec199): 331 kHz when each PA-driver load steps from 20 to 40 fF and
175 kHz when the driver supply moves by 50 mV. The pulling bench and the
wake bench at every corner are run by `make corners`, which has not been
run on this revision. `make crossed` has not been run yet either.

### Drawn core

finsco_core is drawn by layout/finsco_core.py: M1 and M2 and M3 and M4
each interdigitated in common centroid with end dummies, M3 and M4 in
p-wells over deep n-well, the bank in mirrored unit rows with the LSB in
the middle, and the transformer ports on the top edge. It has no fixed
MIM. It measures 209.22 x 611.20 um (127,874 um2).
`signoff run signoff/finsco_core.toml` on this revision gives zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match,
and a capacitance-only extraction, and ends in SIGNOFF PASS. On the
extracted core with the transformer alone, the loop gain at resonance is
3.58 at ss_cold and 3.05 at ss_hot (core_loopgain bench, limit 2.5).

The chip benches simulate the core as extracted. Magic writes every finger
as its own device (1198 MOS), so `make extracted` merges parallel fingers
into one device each (104 MOS) with finsco/extraction.py, and
signoff/finsco.toml names that netlist. The top level has no wire-load
estimates. Figures on the extracted core, one bench and corner at a time
with `signoff sim`:

| Row | Limit | Result | Bench |
|---|---|---|---|
| frequency at code 15 | 2.40 GHz max | 2.024 (ss_cold), 2.032 (ss_hot), 2.098 (tt), 2.163 (ff_cold), 2.173 (ff_hot) | range |
| frequency at code 0 | 2.48 GHz min | 2.351 (ss_cold), 2.357 (ss_hot), 2.381 (tt), 2.402 (ff_cold), 2.413 (ff_hot), **unmet** | range |
| loop gain at resonance, worst code | 2.5 min | 3.50 (ss_cold), 2.98 (ss_hot) | loopgain |
| enable to ready | 150 ns max | 97.8 ns (ss_cold) | startup |
| PA-driver swing while ready is high | 90 % min | 97.9 % (ss_cold) | startup |
| smallest data step | 375 kHz min | 277.5 kHz (ss_cold), 368.2 kHz (ff_hot), **unmet** | datastep |
| largest data step | 625 kHz max | 319.9 kHz (ss_cold), 398.5 kHz (ff_hot) | datastep |

The extraction adds about 300 fF to each of da and db and about 79 fF to
each of ga and gb, so code 0 runs about 9 % and code 15 about 5 % below
the schematic figures above, even without the trim MIM. The span still
fits between the rows, but the whole range is about 6.5 % too low for
coarse_high, more than a cleaner drawing of the core can recover (design
notes, Drawn core). The datastep bench probes the data switch gate by its
schematic name, which the flat extraction does not have, so its figures
come from a copy of the bench that probes xdut.xcore.xmod_datab.

![finsco_core](doc/finsco_core.png)

## Set-up

```
make typ       # the whole oscillator at tt, 1.0 V, 27 C, enable to ready and the code walk
make corners   # typ at the four other corners, the mismatch run of start-up and the ready
               # threshold, repeated wakes at every corner, and pulling
make crossed   # each block's shortest bench where process, supply, temperature and
               # passives cross in ways the sign-off corners do not pair
make layout    # draw the core into build/gds/finsco_core.gds
make extracted # Magic's extraction of the core with its parallel fingers merged
make pex       # the core's own sign-off (drc, lvs, extraction), then the whole oscillator
make picture   # redraw doc/finsco_core.png from the layout
make test      # Python tests, the layout and its extraction, then signoff run on every configuration, then signoff/pending
```

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with
numpy and pytest, the klayout Python module (in $PYTHON_EXE here), Magic
and netgen, and signoff, the project's sign-off command. Only a run that
ends in SIGNOFF PASS is signed off. Items not yet met stand in
signoff/pending with their reasons, and `make test` prints that list.
