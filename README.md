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

RESULTS_TABLE

## Set-up

```
make typ     # the whole oscillator at tt, 1.0 V, 27 C, enable to ready and the code walk
make test    # Python tests, then signoff run on every configuration, then signoff/pending
```

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with
numpy and pytest, and signoff, the project's sign-off command. Only a run
that ends in SIGNOFF PASS is signed off. Items not yet met stand in
signoff/pending with their reasons, and `make test` prints that list.
