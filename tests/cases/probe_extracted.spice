* core as an extraction gives it: fingers apart, renumbered, one turned round, a dummy
.subckt core vdd vss da db ga gb
X0 db ga vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X1 da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 vss gb da vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X4 vdd ga da vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X5 da ga vdd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X6 vdd ga da vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X7 db ga vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X8 vdd ga da vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X9 ga da sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends core
