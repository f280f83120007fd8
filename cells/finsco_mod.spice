* The step is the difference between two series MIM units on each side
* (switch on) and the same units divided by a shunt to vss (switch off).
* Every capacitor is one identical unit, so the cap corner leaves the ratio
* alone, but the step still follows the unit itself. Units are 2 x 2 um
* because the edge term moves a 1 um unit by +31 and -25 % at the cap
* corners and a 2 um unit by +22 and -19 %. With b shunt units the step is
* 2 u / (2 + b), and b = 10 + 3 !code2 + 5 !code3 gives 0.100, 0.118, 0.133
* and 0.167 u for code[3:2] = 0 to 3, which offsets the f cubed fall of df
* toward code 15.

.subckt finsco_mod vdd vss da db data code3 code2

* DRIVE
* data high opens the switch and raises the frequency. pfet_01v8 gives
* about 1.3 uA/um at ss_cold on 0.9 V, so every pull-up is sized there.
* The switch gate datab has its own inverter and drives nothing else but
* the two clear devices.
* datahigh comes through a second path, because its pull-up charges both
* switch nodes through 14 kohm.
xdatainvp datab data vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 $ datab at 0.9 vdd 1.5 ns after data falls, ss_cold
xdatainvn datab data vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdatamidp datamid data vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ small, since the data edge sets when datab starts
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
xseriesa1 da x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xseriesa2 da x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xseriesb1 db y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xseriesb2 db y sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* DATA SWITCH
* 6 um: about 330 ohm on at ss, well below the 1 kohm of the shunt path
* between x and y that it has to short at 2.4 GHz
xswitch x datab y vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* The switch nodes are also pulled straight down when data falls, so the
* switch conducts as datab rises instead of waiting for datahigh to fall.
* They sit near datahigh until then, and the switch stays off until they
* are low.
xclearx x datab vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ against 14 kohm from datahigh
xcleary y datab vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ against 14 kohm from datahigh
* 14 kohm bias from the complement of the gate drive
xbiasx datahigh x vss sky130_fd_pr__res_high_po w=0.35 l=14
xbiasy datahigh y vss sky130_fd_pr__res_high_po w=0.35 l=14

* FIXED SHUNT
xshunta1 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta2 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta3 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta4 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta5 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta6 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta7 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta8 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta9 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta10 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb1 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb2 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb3 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb4 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb5 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb6 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb7 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb8 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb9 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb10 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* SWITCHED SHUNT
* three units while code2 is low, five while code3 is low
xshunta11 x za2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta12 x za2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta13 x za2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xgrounda2 za2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbiasa2 code2high za2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshunta14 x za3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta15 x za3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta16 x za3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta17 x za3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunta18 x za3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xgrounda3 za3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbiasa3 code3high za3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb11 y zb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb12 y zb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb13 y zb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xgroundb2 zb2 code2b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbiasb2 code2high zb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xshuntb14 y zb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb15 y zb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb16 y zb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb17 y zb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshuntb18 y zb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xgroundb3 zb3 code3b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbiasb3 code3high zb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends finsco_mod
