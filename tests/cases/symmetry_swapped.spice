* upper and tail pair with a dummy on the db well, extracted by Magic
.subckt pair vdd vss db da gb ga
X0 vdd gb db db sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vdd ga da da sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 vdd vdd vdd db sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=3.3 ps=21.32 w=5 l=0.15
X3 db ga vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.66 as=0.66 ps=4.66 w=2 l=0.15
X4 vss gb da vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.66 as=0.66 ps=4.66 w=2 l=0.15
X5 db xp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 da yp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 db vdd 2f
Cw1 da vdd 1e-15
Cw2 db da 0.5f
Cw3 gb vss 1.5f
Cw4 ga vss 1.2f
Cw5 xp yp 0.1f
.ends pair
