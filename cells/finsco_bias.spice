.subckt finsco_bias vdd vss en iref vb

* REPLICA
* A subcircuit cannot join two ports directly, so iref reaches vb through a short poly link (4 mV at 10 uA).
* No degeneration, so vb and the iref pin stay 0.15 V below vdd at ss_cold for the reference mirror.
xlink iref vb vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xreplica vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ M1 is about 60 of these
* vb carries the ripple of the secondary's common mode at twice the carrier and the charge of every
* code edge, and the replica holds it with only about 13 kohm. A code edge can leave about 0.1 pC
* on vb at ss, which the replica returns only over tens of ns. 10.7 pF keeps that step under 20 mV,
* and the fast path, clamp and stop driver are scaled with it so that the fast phase keeps its pace.
xdecap vb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecap_large vb vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 m=4 $ 10.4 pF

* SLEEP CLAMP
xsleep_inv_p sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for ss_cold
xsleep_inv_n sleep en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp vb sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with the decap for short sleeps

* FAST PATH
* Most of the series resistance sits above the switch. The switch drain node then holds little charge
* when the switch opens, which otherwise lands on vb as 20 to 30 mV of overshoot at ff.
xfast_res_top vdd fast_top vss sky130_fd_pr__res_high_po w=0.35 l=12 m=24 $ 460 ohm, limits the ff slew
xfast vb_side fast_off fast_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=72 $ 720 um for ss_cold
xfast_res_bottom vb_side vb vss sky130_fd_pr__res_high_po w=0.35 l=4.5 m=24 $ 0.2 kohm
xfollower vdd fast_on vb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ first 0.3 V at ss, stalls below final
xfast_on_p fast_on fast_off vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfast_on_n fast_on fast_off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIP DETECTOR
* Eight groups of four replica copies, one mismatch draw per group, so 32 times the replica current.
xdetect1 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect2 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect3 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect4 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect5 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect6 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect7 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect8 detect_drain vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4
xdetect_enable detect detect_enable detect_drain vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ off once latched
xdetect_load vdd detect vss sky130_fd_pr__res_high_po w=0.35 l=11.6 $ 12 kohm, fast phase ends below final
xtrip_p trip detect vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xtrip_n trip detect vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, raises the threshold

* STOP LATCH
* armed = not (trip or (en and stopped)), reset while en is low
xlatch_trip armed trip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_en armed en latch_down vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_hold latch_down stopped vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_trip_p latch_up trip vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_en_p armed en latch_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_hold_p armed stopped latch_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* While en is low armed is pulled up directly, not through the two series pfets, so the fast
* path is armed again within 2 ns at ss_cold even after a short sleep.
xlatch_reset_p armed en vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xstopped_p stopped armed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstopped_n stopped armed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The detector is released from stopped, not from armed, so it stays on until the latch has closed.
xenable_p detect_enable stopped vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenable_n detect_enable stopped vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FAST GATE
* fast_off = not (en and armed and detect). The detect input turns the switch off before the latch moves.
xgate_en fast_off en gate_stack1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_armed gate_stack1 armed gate_stack2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_detect gate_stack2 detect vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_en_p fast_off en vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate_armed_p fast_off armed vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate_detect_p fast_off detect vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ main stop path
* nfet followers lift fast_off by vdd minus one threshold, which already opens the switch at ss where pfets are slow.
xgate_trip_n vdd trip fast_off vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_sleep_n vdd sleep fast_off vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STOP DRIVER
* The switch gate carries about 1.2 pF, which the 20 um NAND pfet alone would take tens of ns to lift
* at ss_cold while vb ran on past its final value. trip pulls it up through a 360 um pfet as soon as
* detect falls.
xstop_n stopb trip vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstop_p stopb trip vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstop fast_off stopb vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=386.1 ps=524.1
.ends finsco_bias
