* finsco_core cut down as in noise_core.spice, with no device in the place of M4
.subckt finsco_core vdd vss da db ga gb vb code3 code2 code1 code0 data
X0 xbank_codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=52.8 as=54.12 pd=346.4 ps=355.06
X3 vss ga db vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=13.2 as=13.2 pd=85.28 ps=85.28
X35 vdd ga da da sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=66 as=66 pd=426.4 ps=426.4
X40 vdd ga xdet vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
X132 da gb vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=13.2 as=13.2 pd=85.28 ps=85.28
C0 da vss 1.2p
.ends finsco_core
