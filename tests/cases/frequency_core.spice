* tank devices found by their nets
.subckt core vdd vss da db ga gb vb
xa da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
xb vss ga db vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
xc vdd ga da da sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15
xd vdd gb db db sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15
xdummy da da da da sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
xreplica vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
.ends core

.subckt top vdd vss
xcore vdd vss da db ga gb vb core
.ends top

xdut vdd 0 top
