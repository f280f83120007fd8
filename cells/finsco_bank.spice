.subckt finsco_bank vdd vss da db ga gb code3 code2 code1 code0

* CODE DRIVERS
* bias is the complement of gate and sets x and y (vss on, vdd off), so an on switch sees the full vdd as Vgs
* wide pull-ups because the pfet is near threshold at ss_cold, 0.9 V (about 1.3 uA/um)
xbiasn0 bias0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasp0 bias0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xgaten0 gate0 bias0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep0 gate0 bias0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbiasn1 bias1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbiasp1 bias1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xgaten1 gate1 bias1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep1 gate1 bias1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

xbiasn2 bias2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbiasp2 bias2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
xgaten2 gate2 bias2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgatep2 gate2 bias2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74

xbiasn3 bias3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
xbiasp3 bias3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=85 l=0.15 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22
xgaten3 gate3 bias3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgatep3 gate3 bias3 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9

* PRIMARY UNITS
* unit is 5.15 um MIM, switch, 5.15 um MIM, 21.6 fF step
* 35 um switch is about 40 ohm on (unit Q about 55 at tt), wider adds off-state junction
* bias resistors give every bit about 5 ns at tt, long enough to keep off-state loss low
xrpx0 xp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=43.80
xrpy0 yp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=43.80
xcpa0u0 da xp0 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp0u0 xp0 gate0 yp0 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb0u0 yp0 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

xrpx1 xp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=21.41
xrpy1 yp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=21.41
xcpa1u0 da xp1 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp1u0 xp1 gate1 yp1 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb1u0 yp1 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa1u1 da xp1 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp1u1 xp1 gate1 yp1 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb1u1 yp1 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

xrpx2 xp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=10.21
xrpy2 yp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=10.21
xcpa2u0 da xp2 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp2u0 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb2u0 yp2 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa2u1 da xp2 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp2u1 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb2u1 yp2 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa2u2 da xp2 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp2u2 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb2u2 yp2 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa2u3 da xp2 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp2u3 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb2u3 yp2 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

xrpx3 xp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=4.62
xrpy3 yp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=4.62
xcpa3u0 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u0 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u0 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u1 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u1 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u1 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u2 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u2 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u2 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u3 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u3 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u3 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u4 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u4 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u4 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u5 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u5 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u5 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u6 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u6 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u6 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcpa3u7 da xp3 sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xmp3u7 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcpb3u7 yp3 db sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

* SECONDARY UNITS
* a quarter of the primary step (5.4 fF) for L2 = 4 L1, switch scaled to the same Q
* LSB MIM is 2.7 um, not 2.53 um, to make up for its long bias resistor's parasitic
xrsx0 xs0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=175.25
xrsy0 ys0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=175.25
xcsa0u0 ga xs0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xms0u0 xs0 gate0 ys0 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb0u0 ys0 gb sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

xrsx1 xs1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=87.13
xrsy1 ys1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=87.13
xcsa1u0 ga xs1 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms1u0 xs1 gate1 ys1 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb1u0 ys1 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa1u1 ga xs1 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms1u1 xs1 gate1 ys1 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb1u1 ys1 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53

xrsx2 xs2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=43.08
xrsy2 ys2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=43.08
xcsa2u0 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms2u0 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb2u0 ys2 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa2u1 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms2u1 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb2u1 ys2 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa2u2 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms2u2 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb2u2 ys2 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa2u3 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms2u3 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb2u3 ys2 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53

xrsx3 xs3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=21.05
xrsy3 ys3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=21.05
xcsa3u0 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u0 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u0 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u1 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u1 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u1 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u2 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u2 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u2 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u3 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u3 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u3 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u4 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u4 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u4 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u5 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u5 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u5 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u6 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u6 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u6 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xcsa3u7 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53
xms3u7 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=8.7 l=0.15 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
xcsb3u7 ys3 gb sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53

.ends finsco_bank
