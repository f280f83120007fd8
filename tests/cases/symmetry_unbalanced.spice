* upper and tail pair with a dummy on the da well, extracted by Magic
.subckt pair vdd vss da db ga gb
X0 vdd ga da da sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vdd gb db db sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 vdd vdd vdd da sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=3.3 ps=21.32 w=5 l=0.15
X3 da gb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.66 as=0.66 ps=4.66 w=2 l=0.15
X4 vss ga db vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.66 as=0.66 ps=4.66 w=2 l=0.15
X5 da xp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 db yp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 da vdd 2f
Cw1 db vdd 1e-15
Cw2 da db 0.5f
Cw3 ga vss 1.5f
Cw4 gb vss 1.2f
Cw5 xp yp 0.1f
.ends pair
