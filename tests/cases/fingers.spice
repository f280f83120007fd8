* pair, extracted by Magic
.subckt pair vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.825 ps=5.33 w=5 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.65 pd=10.66 as=0 ps=0 w=5 l=0.15
X3 b g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.2 as=0.5 ps=3.2 w=3 l=0.15
X5 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2k pd=2k as=0.66 ps=4.33 w=4 l=0.15
X6 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X7 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 a vss sky130_fd_pr__res_high_po_0p35 l=7
Cw0 a b 1.5e-15
Cw1 a vss 2.5e-15
.ends pair
