* Switching current-source core after Babaie et al., "A Fully Integrated
* Bluetooth Low-Energy Transmitter in 28 nm CMOS With 36% System Efficiency
* at 3 dBm", section II, Fig. 6(d). The tail pair couples across through the
* transformer and the upper pair follows its own side, so each pair's
* current switches direction every half period.

.subckt finsco_core vdd vss da db ga gb code3 code2 code1 code0 data

* TAIL PAIR
* 8 x 5 um, 40 times the bias replica: about 1.35 mA at tt in class C
xm1 da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xm2 db ga vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* UPPER PAIR
* 24 x 5 um near weak inversion. The primary DC level vb - Vgs(M3) caps
* the swing, and the PA driver needs 0.9 V peak on the secondary at tt,
* which 80 um only reached with vb 45 mV higher (above the rail at ss).
xm3 vdd ga da vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xm4 vdd gb db vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54

* FIXED CAPACITANCE
* code 0 at 2.68 GHz and code 15 at 2.21 GHz at tt, with zeta near 1
xfixedsecondary ga gb sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76
xfixedprimary da db sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* WIRE LOAD ESTIMATES
* core routing to the transformer ports and the banks, estimated
cwireda da vss 15f
cwiredb db vss 15f
cwirega ga vss 10f
cwiregb gb vss 10f

xbank vdd vss da db ga gb code3 code2 code1 code0 finsco_bank
xmod vdd vss da db data code3 code2 finsco_mod

.ends finsco_core

.include finsco_bank.spice
.include finsco_mod.spice
