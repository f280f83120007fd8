* Switching current-source core after Babaie et al., "A Fully Integrated
* Bluetooth Low-Energy Transmitter in 28 nm CMOS With 36% System Efficiency
* at 3 dBm", section II, Fig. 6(d). The tail pair couples across through the
* transformer and the upper pair follows its own side, so each pair's
* current switches direction every half period.

.subckt finsco_core vdd vss da db ga gb vb code3 code2 code1 code0 data

* TAIL PAIR
* 8 x 5 um, 40 times the bias replica: about 1.35 mA at tt in class C
xm1 da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xm2 db ga vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* UPPER PAIR
* 40 x 5 um near weak inversion. The primary DC level vb - Vgs(M3) caps
* the swing and sets the tail pair's Vds at start-up: at 120 um the tail
* pair sat in triode at 0.15 V on ss_hot and its gds held the loop gain
* to 2.2. The gates now exceed 0.25 pF per secondary end, so more of C2
* moves with process than MIM alone would.
xm3 vdd ga da vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18
xm4 vdd gb db vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18

* FIXED CAPACITANCE
* code 0 at 2.68 GHz and code 15 at 2.21 GHz at tt, with zeta near 1
xfixedsecondary ga gb sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xfixedprimary da db sky130_fd_pr__cap_mim_m3_1 w=16.75 l=16.75

* WIRE LOAD ESTIMATES
* core routing to the transformer ports and the banks, estimated
cwireda da vss 15f
cwiredb db vss 15f
cwirega ga vss 10f
cwiregb gb vss 10f

xbank vdd vss da db ga gb vb code3 code2 code1 code0 finsco_bank
xmod vdd vss da db data code3 code2 finsco_mod

.ends finsco_core

.include finsco_bank.spice
.include finsco_mod.spice
