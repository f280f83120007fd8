.subckt pair out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
