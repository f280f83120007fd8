* The step is the difference between three series MIM units on each side
* (switch on) and the same units divided by a shunt to vss (switch off).
* Every capacitor is one 1 x 1 um unit, so the cap corner moves the ratio by
* the edge term only. With b shunt units the step is 4.5 u / (3 + b), and
* b = 7 + 3 !code2 + 4 !code3 gives 0.26, 0.32, 0.35 and 0.45 u for
* code[3:2] = 0 to 3, which offsets the f cubed fall of df toward code 15.

.subckt finsco_mod vdd vss da db data code3 code2

* DRIVE
* data high opens the switch and raises the frequency. pfet_01v8 gives
* about 1.3 uA/um at ss_cold on 0.9 V, so every pull-up is sized there.
* The switch gate datab has its own inverter and drives nothing else but
* the two clear devices.
* datahigh comes through a second path, because its pull-up charges both
* switch nodes through 14 kohm (about 120 uA at the start of the edge).
xdatainvp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdatainvn datab data vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatamidp datamid data vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=73.28 ps=82.46
xdatamidn datamid data vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdatabufp datahigh datamid vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=64.96 ps=74.24
xdatabufn datahigh datamid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcode2invp code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcode2invn code2b code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode2bufp code2high code2b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcode2bufn code2high code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode3invp code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcode3invn code3b code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode3bufp code3high code3b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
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
* The switch nodes are also pulled straight down when data falls, so the
* switch conducts as datab rises instead of waiting for datahigh to fall.
xclearx x datab vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcleary y datab vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 14 kohm bias from the complement of the gate drive
xbiasx datahigh x vss sky130_fd_pr__res_high_po w=0.35 l=14
xbiasy datahigh y vss sky130_fd_pr__res_high_po w=0.35 l=14

* FIXED SHUNT
xshunta1 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta2 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta3 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta4 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta5 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta6 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta7 x vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb1 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb2 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb3 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb4 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb5 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb6 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb7 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* SWITCHED SHUNT
* three units while code2 is low, four while code3 is low
xshunta8 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta9 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta10 x za2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgrounda2 za2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasa2 code2high za2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshunta11 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta12 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta13 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshunta14 x za3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgrounda3 za3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasa3 code3high za3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb8 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb9 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb10 y zb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgroundb2 zb2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb2 code2high zb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb11 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb12 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb13 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xshuntb14 y zb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xgroundb3 zb3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb3 code3high zb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends finsco_mod
