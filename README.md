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
| finsco_core | tail pair M1, M2 (gates cross-coupled through the transformer) and upper pair M3, M4 (gates on their own side), fixed MIM, bank and data step |
| finsco_bank | 4-bit binary MOS-switched MIM bank, each bit split between primary and secondary |
| finsco_mod | data step of 0.6 to 0.9 fF by capacitive division, its ratio set by code[3:2] |
| finsco_bias | vb from iref through a res_high_po replica of M1, with a fast start that stops below the final value |
| finsco_xfmr | lumped transformer, 3 nH primary of Q 10, n = 2, k = 0.7 |
| finsco_buffer | MIM coupling from each secondary end to its PA-driver input, biased at 0.35 vdd |
| finsco_detector | source-follower peak rectifier, five-transistor comparator against vthr, ready inverter |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.1 V rail and ground |
| en | in | enable; low is sleep, with vb and the detector's hold node at vss |
| code3 to code0 | in | coarse code; 0 is the highest frequency |
| data | in | data bit; high raises the frequency by the step |
| iref | in | 10 uA into the pin |
| vthr | in | ready threshold, 0.50 V at every corner |
| ready | out | logic level, loaded by one logic input |
| lo_p, lo_n | out | PA-driver inputs |

## Results

All figures are from schematic simulation; nothing is drawn or extracted
yet, and the model does not exist yet. They come from `make test` (that is,
`signoff run signoff/finsco.toml`) on a clean clone of this revision,
2026-12-19, except the tank floor at tt, which comes from
`signoff sim signoff/finsco.toml loopgain --corner tt`.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| enable to ready | 150 ns max | 25.7 to 97.8 ns | ss_cold | startup |
| enable to ready, 20 mismatch samples | 150 ns max | 35.5 to 62.2 ns | tt sample 13 | startup |
| loop gain at resonance, worst code | 2.5 min | 2.62 (ss_hot), 2.93 (ss_cold) | ss_hot | loopgain |
| PA-driver swing, code walk at tt | 90 % min | 99.2 % | tt | typ |
| PA-driver swing after ready | 90 % min | 83.0 to 105.7 %, **unmet** at ss_cold and ss_hot (88.1 %) | ss_cold | startup |
| PA-driver swing, 20 mismatch samples | 90 % min | 94.8 to 105.0 % | tt sample 15 | startup |
| frequency at code 15 | 2.40 GHz max | 2.06 to 2.32 GHz | ff_hot | range |
| frequency at code 0 | 2.48 GHz min | 2.53 to 2.75 GHz | ss_cold | range |
| smallest data step | 375 kHz min | 172.7 kHz (ss_cold), 324.7 kHz (ss_hot), 440 to 487 kHz elsewhere, **unmet** | ss_cold | datastep |
| largest data step | 625 kHz max | 579.6 kHz | tt | datastep |
| MOS terminal pair at 1.1 V | 1.95 V max | 1.88 to 1.94 V | ss_cold | stress |
| phase noise at 3 MHz | -115 dBc/Hz max | not built (model) | | noise |
| total power at tt | 5 mW max | 1.66 mW | tt | startup |
| model against transistors | 0.5 % max | not built (model) | | model |
| supply pushing (stretch) | 40 MHz/V max | 20.6 to 33.3 MHz/V | ss_cold | pushing |

Other figures of the same run: ready 41 ns after enable and 56 ns after a
20 ns sleep at tt (typ), code 0 to code 15 walking from 2.64 to 2.19 GHz
(typ, tt), 0.92 V differential primary swing and 1.55 mA at code 8 (typ,
tt), smallest on-switch Vgs 0.94 V at 1.0 V (typ, tt), A0 of 1.91 at worst
on the ss corners (loopgain), a tank floor by .noise of 47 uV rms at
ss_cold and 51 uV at tt against the 50 uV the transient benches inject
(loopgain), and 150 to 200 kHz of carrier drift between the two data-low
windows of a code (datastep, null_khz). The whole sign-off run took 18
minutes on 8 cores.

## Set-up

```
make typ     # the whole oscillator at tt, 1.0 V, 27 C, enable to ready and the code walk
make test    # Python tests, then signoff run on every configuration, then signoff/pending
```

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with
numpy and pytest, and signoff, the project's sign-off command. Only a run
that ends in SIGNOFF PASS is signed off. Items not yet met stand in
signoff/pending with their reasons, and `make test` prints that list.
