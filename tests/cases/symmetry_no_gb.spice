* pair whose gb is on no card
.subckt pair vdd vss da db ga gb
X0 vdd ga da da sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vdd ga db db sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 da vdd 1f
Cw1 db vdd 1f
.ends pair
