* The PA-driver input is capacitively coupled to the secondary, because its
* pfet_01v8 needs gate drive below vss and above vdd to swing 20 fF at
* 2.7 GHz. The input sits at 0.35 vdd, below the driver's switching point,
* so the weak pull-up gets the longer half of the cycle.

.subckt finsco_buffer vdd vss en ga gb lo_p lo_n

* COUPLING
* 150 fF against about 12 fF of driver input keeps 0.93 of the swing
xcouplep ga lo_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcouplen gb lo_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* INPUT BIAS
* 25 kohm costs the secondary about 5 % of its Q; with the divider the
* inputs settle in 7.6 ns, while the bias fast path still supplies vb
xbiasp bias lo_p vss sky130_fd_pr__res_high_po w=0.35 l=26
xbiasn bias lo_n vss sky130_fd_pr__res_high_po w=0.35 l=26

* DIVIDER
* 0.35 vdd at 20 uA; in sleep the header opens and the bias falls to vss,
* so the coupling capacitors wake with 0.45 V less to charge
xheader top enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=2.32 ps=10.4
xtop top bias vss sky130_fd_pr__res_high_po w=0.35 l=34.5
xbottom bias vss vss sky130_fd_pr__res_high_po w=0.35 l=18.1

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends finsco_buffer
