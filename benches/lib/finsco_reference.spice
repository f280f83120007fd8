* Reference mirror of the chip that feeds iref, with its own 10 uA

.subckt finsco_reference vdd vss out
ireference gate vss 10u
* 40/1 keeps the pair near weak inversion, so the output holds 94 % of
* its current at 0.16 V below vdd at ss_cold
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.38 pd=44.64 ps=49.28
xmirror out gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.38 pd=44.64 ps=49.28
.ends finsco_reference
