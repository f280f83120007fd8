.subckt core vdd vss da db ga gb
xm1 da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
xm2 db ga vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
xm3 vdd ga da vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
.ends core
