* PA-driver inverter of the next stage, with its wiring and switch load

.subckt finsco_padriver vdd vss in out cload=20f
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload out vss {cload}
.ends finsco_padriver
