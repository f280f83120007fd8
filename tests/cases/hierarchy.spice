* two levels of hierarchy around kit devices

.subckt pair out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15 ad=0.58
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair

.subckt chain out in vdd vss
xfirst middle in vdd vss pair
xsecond out middle vdd vss pair
.ends chain

vsupply vdd 0 1
xdut out in vdd 0 chain
.control
run
.endc
.end
