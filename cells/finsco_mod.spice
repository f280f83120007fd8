* The step is the difference between two series MIM units (on) and the same
* units divided by a shunt to vss (off). Every capacitor is one 1 x 1 um unit,
* so the cap corner moves the ratio by the edge term only. Off shunt units
* with code[3:2] shrink the step toward code 0, where df grows as f cubed:
* step = 2 u / (2 + b) with b = 4 + !code2 + 2 !code3 shunt units,
* 0.88, 0.76, 0.66 and 0.59 fF for code[3:2] = 3, 2, 1, 0.

.subckt finsco_mod vdd vss da db data code3 code2

* DRIVE
* data high opens the switch and raises the frequency
xdatainvp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdatainvn datab data vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdatabufp datahigh datab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdatabufn datahigh datab vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode2invp code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode2invn code2b code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode2bufp code2high code2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode2bufn code2high code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode3invp code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode3invn code3b code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode3bufp code3high code3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode3bufn code3high code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SERIES UNITS
xseriesa1 da x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesa2 da x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesb1 db y sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesb2 db y sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* DATA SWITCH
* 1 um: about 1 kohm against 2.6 fF, and 0.5 fF of junction in the shunt
xswitch x datab y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 kohm bias from the complement of the gate drive
xbiasx datahigh x vss sky130_fd_pr__res_high_po w=0.35 l=20
xbiasy datahigh y vss sky130_fd_pr__res_high_po w=0.35 l=20

* FIXED SHUNT
xshunta1 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta2 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta3 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta4 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb1 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb2 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb3 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb4 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* SWITCHED SHUNT
* one unit while code2 is low, two while code3 is low
xshunta5 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgrounda2 za2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasa2 code2high za2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshunta6 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta7 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgrounda3 za3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasa3 code3high za3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb5 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgroundb2 zb2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasb2 code2high zb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb6 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb7 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgroundb3 zb3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb3 code3high zb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends finsco_mod
