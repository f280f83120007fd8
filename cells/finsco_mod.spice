* The step is the difference between three series MIM units on each side
* (switch on) and the same units divided by a shunt to vss (switch off).
* Every capacitor is one 1 x 1 um unit, so the cap corner moves the ratio by
* the edge term only. With b shunt units the step is 4.5 u / (3 + b), and
* b = 5 + 3 !code2 + 4 !code3 gives 0.30, 0.38, 0.41 and 0.56 u for
* code[3:2] = 0 to 3, which offsets the f cubed fall of df toward code 15.

.subckt finsco_mod vdd vss da db data code3 code2

* DRIVE
* data high opens the switch and raises the frequency. The bias drivers
* are wide because pfet_01v8 gives about 1 uA/um at ss_cold on 0.9 V, and
* the switch nodes must settle well inside an 8 ns data slot.
xdatainvp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatainvn datab data vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdatabufp datahigh datab vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdatabufn datahigh datab vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode2invp code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode2invn code2b code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode2bufp code2high code2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcode2bufn code2high code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode3invp code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode3invn code3b code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode3bufp code3high code3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcode3bufn code3high code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SERIES UNITS
xseriesa1 da x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesa2 da x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesa3 da x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesb1 db y sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesb2 db y sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xseriesb3 db y sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* DATA SWITCH
* 2 um: about 1 kohm on at ss against 4 fF in series
xswitch x datab y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 kohm bias from the complement of the gate drive
xbiasx datahigh x vss sky130_fd_pr__res_high_po w=0.35 l=20
xbiasy datahigh y vss sky130_fd_pr__res_high_po w=0.35 l=20

* FIXED SHUNT
xshunta1 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta2 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta3 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta4 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta5 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb1 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb2 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb3 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb4 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb5 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* SWITCHED SHUNT
* three units while code2 is low, four while code3 is low
xshunta6 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta7 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta8 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgrounda2 za2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasa2 code2high za2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshunta9 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta10 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta11 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta12 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgrounda3 za3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasa3 code3high za3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb6 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb7 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb8 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgroundb2 zb2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb2 code2high zb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb9 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb10 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb11 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb12 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgroundb3 zb3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb3 code3high zb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends finsco_mod
