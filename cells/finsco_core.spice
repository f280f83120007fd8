* Switching current-source core after Babaie et al., "A Fully Integrated
* Bluetooth Low-Energy Transmitter in 28 nm CMOS With 36% System Efficiency
* at 3 dBm", section II, Fig. 6(d). The tail pair couples across through the
* transformer and the upper pair follows its own side, so each pair's
* current switches direction every half period.

.subckt finsco_core vdd vss da db ga gb vb code3 code2 code1 code0 data

* TAIL PAIR
* 16 x 5 um, about 60 times the bias replica
xm1 da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xm2 db ga vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22

* UPPER PAIR
* 80 x 5 um, each in its own p-well over deep n-well with the body tied to
* its source. The primary DC level vb - Vgs(M3) caps the swing and sets
* the tail pair's Vds, and with vb held 0.15 V below vdd at ss_cold a
* grounded body left too little of either. The deep n-well goes to vdd, and
* its well capacitance on da and db is not in this schematic. The gates
* are the largest load on the secondary: 480 um left code 0 about 6 % low
* on the drawn core, and below 400 um the amplitude after a 0 to 15 code
* edge no longer swings the PA driver at ss.
xm3 vdd ga da da sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=58 as=59.81 pd=23.2 ps=32.34
xm4 vdd gb db db sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=58 as=59.81 pd=23.2 ps=32.34

* FIXED CAPACITANCE
* None on either side. The M3 and M4 gates already hold more than the
* secondary's share of the tank, and the drawn core's wiring and wells
* put more on da and db than the primary trim MIM once gave.

xbank vdd vss da db ga gb vb code3 code2 code1 code0 finsco_bank
xmod vdd vss da db data code3 code2 finsco_mod

.ends finsco_core

.include finsco_bank.spice
.include finsco_mod.spice
