.subckt finsco_bank vdd vss da db ga gb vb code3 code2 code1 code0

* CODE DRIVERS
* bias is the complement of gate and sets the primary switch nodes (vss on, vdd off), so an on switch sees
* the full vdd as Vgs. biass does the same for the secondary units, and cancel for their twins.
* biass and cancel pull up from vdd, because a code edge draws 1.4 to 1.6 pC through them within 3 ns.
* A 7/8 vdd divider on 6.4 pF fell by 0.2 V over two edges and left the off nodes forward-biased.
* Every pull-up is sized for ss_cold on 0.9 V, where pfet_01v8 gives about 1.3 uA/um.
* gate and cancel hang off codeb, which keeps their load off the code pin.
* The gate pull-ups are twice the rest. With half of that, gate rose over about 3.5 ns at ss_cold on
* a 0 to 15 edge, every unit sat partly on meanwhile, and the tank lost a third of its amplitude.
xbias0p bias0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xbias0n bias0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xpre0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate0p gate0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=11.6 pd=68.64 ps=85.8
xgate0n gate0 codeb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcancel0p cancel0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcancel0n cancel0 codeb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond0p biass0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=12.87
xsecond0n biass0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

xbias1p bias1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
xbias1n bias1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xpre1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgate1p gate1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=20.88 pd=137.28 ps=154.44
xgate1n gate1 codeb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcancel1p cancel1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xcancel1n cancel1 codeb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond1p biass1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsecond1n biass1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

xbias2p bias2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
xbias2n bias2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpre2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
xpre2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xgate2p gate2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=39.44 pd=274.6 ps=291.8
xgate2n gate2 codeb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcancel2p cancel2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xcancel2n cancel2 codeb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsecond2p biass2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.80 pd=34.32 ps=51.49
xsecond2n biass2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

xbias3p bias3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=0.15 nf=96 ad=55.68 as=56.84 pd=411.8 ps=420.4
xbias3n bias3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpre3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8
xpre3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xgate3p gate3 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=0.15 nf=128 ad=74.24 as=76.56 pd=549.2 ps=566.2
xgate3n gate3 codeb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xcancel3p cancel3 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xcancel3n cancel3 codeb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsecond3p biass3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=102.98
xsecond3n biass3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* PRIMARY UNITS
* unit is 4.56 um MIM, switch, 4.56 um MIM, about 17 fF step
* 26.6 um switch is about 53 ohm on (unit Q about 55 at tt), wider adds off-state junction
* The units are as large as code 15 needs at ff on 0.9 V and 70 C, where it sits highest, and no
* larger. An off unit still presents its switch node's junction and wiring in series with the MIM,
* which pulls code 0 down and the data step at codes 0 to 3 with it.
* bias resistors give every bit about 5 ns at tt, long enough to keep off-state loss low
* A unit that turns on passes through a partly-on state that loads the tank heavily. Through its bias
* resistor alone the whole bank spent several ns there at once, and on 0 to 15 the tank nearly stopped
* at ss. Small pull-downs on gate empty each switch node within a nanosecond.
xrpx0 xp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=43.80
xrpy0 yp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=43.80
xcpa0u0 da xp0 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp0u0 xp0 gate0 yp0 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx0u0 xp0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy0u0 yp0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb0u0 db yp0 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56

xrpx1 xp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=21.41
xrpy1 yp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=21.41
xcpa1u0 da xp1 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp1u0 xp1 gate1 yp1 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx1u0 xp1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy1u0 yp1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb1u0 db yp1 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa1u1 da xp1 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp1u1 xp1 gate1 yp1 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx1u1 xp1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy1u1 yp1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb1u1 db yp1 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56

xrpx2 xp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=10.21
xrpy2 yp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=10.21
xcpa2u0 da xp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp2u0 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx2u0 xp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy2u0 yp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb2u0 db yp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa2u1 da xp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp2u1 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx2u1 xp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy2u1 yp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb2u1 db yp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa2u2 da xp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp2u2 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx2u2 xp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy2u2 yp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb2u2 db yp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa2u3 da xp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp2u3 xp2 gate2 yp2 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx2u3 xp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy2u3 yp2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb2u3 db yp2 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56

xrpx3 xp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=4.62
xrpy3 yp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=4.62
xcpa3u0 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u0 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u0 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u0 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u0 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u1 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u1 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u1 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u1 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u1 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u2 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u2 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u2 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u2 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u2 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u3 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u3 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u3 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u3 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u3 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u4 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u4 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u4 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u4 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u4 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u5 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u5 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u5 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u5 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u5 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u6 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u6 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u6 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u6 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u6 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xcpa3u7 da xp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmp3u7 xp3 gate3 yp3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.15 nf=7 ad=4.408 as=4.408 pd=32.16 ps=32.16
xpdx3u7 xp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdy3u7 yp3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb3u7 db yp3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56

* SECONDARY UNITS
* a quarter of the primary step (about 4.2 fF) for L2 = 4 L1, switch scaled to the same Q
* LSB MIM is 2.39 um, not 2.24 um, to make up for its long bias resistor's parasitic
* pull-downs as on the primary units, scaled to the node
xrsx0 xs0 biass0 vss sky130_fd_pr__res_high_po w=0.35 l=175.25
xrsy0 ys0 biass0 vss sky130_fd_pr__res_high_po w=0.35 l=175.25
xcsa0u0 ga xs0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
xms0u0 xs0 gate0 ys0 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx0u0 xs0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy0u0 ys0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb0u0 gb ys0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39

xrsx1 xs1 biass1 vss sky130_fd_pr__res_high_po w=0.35 l=87.13
xrsy1 ys1 biass1 vss sky130_fd_pr__res_high_po w=0.35 l=87.13
xcsa1u0 ga xs1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms1u0 xs1 gate1 ys1 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx1u0 xs1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy1u0 ys1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb1u0 gb ys1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa1u1 ga xs1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms1u1 xs1 gate1 ys1 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx1u1 xs1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy1u1 ys1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb1u1 gb ys1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

xrsx2 xs2 biass2 vss sky130_fd_pr__res_high_po w=0.35 l=43.08
xrsy2 ys2 biass2 vss sky130_fd_pr__res_high_po w=0.35 l=43.08
xcsa2u0 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms2u0 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx2u0 xs2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy2u0 ys2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb2u0 gb ys2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa2u1 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms2u1 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx2u1 xs2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy2u1 ys2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb2u1 gb ys2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa2u2 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms2u2 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx2u2 xs2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy2u2 ys2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb2u2 gb ys2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa2u3 ga xs2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms2u3 xs2 gate2 ys2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx2u3 xs2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy2u3 ys2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb2u3 gb ys2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

xrsx3 xs3 biass3 vss sky130_fd_pr__res_high_po w=0.35 l=21.05
xrsy3 ys3 biass3 vss sky130_fd_pr__res_high_po w=0.35 l=21.05
xcsa3u0 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u0 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u0 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u0 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u0 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u1 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u1 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u1 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u1 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u1 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u2 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u2 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u2 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u2 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u2 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u3 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u3 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u3 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u3 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u3 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u4 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u4 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u4 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u4 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u4 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u5 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u5 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u5 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u5 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u5 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u6 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u6 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u6 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u6 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u6 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcsa3u7 ga xs3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xms3u7 xs3 gate3 ys3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xsdx3u7 xs3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdy3u7 ys3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcsb3u7 gb ys3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* CENTRE TAP CANCELLATION
* A code edge moves every secondary switch node between vss and vdd, and the winding carries that charge to vb.
* Each secondary unit has a twin MIM from vb to a node that cancel moves the opposite way, so the charge
* cancels during the edge and not only after it. An off dummy switch gives the twin node the same junction,
* and the twin resistor is 1.2 times longer for the channel and overlap that the real switch node also carries.
* The secondary pull-downs empty a switch node faster than the twin resistor fills its twin, so nfet
* followers on gate give each twin node a fast start. They lift it by only about 0.3 V at ss and tt,
* and the twin resistor does the rest.
xrcx0 cx0 cancel0 vss sky130_fd_pr__res_high_po w=0.35 l=210.30
xrcy0 cy0 cancel0 vss sky130_fd_pr__res_high_po w=0.35 l=210.30
xcca0u0 vb cx0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
xmc0u0 cx0 vss cy0 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux0u0 vdd gate0 cx0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy0u0 vdd gate0 cy0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb0u0 vb cy0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39

xrcx1 cx1 cancel1 vss sky130_fd_pr__res_high_po w=0.35 l=104.56
xrcy1 cy1 cancel1 vss sky130_fd_pr__res_high_po w=0.35 l=104.56
xcca1u0 vb cx1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc1u0 cx1 vss cy1 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux1u0 vdd gate1 cx1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy1u0 vdd gate1 cy1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb1u0 vb cy1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca1u1 vb cx1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc1u1 cx1 vss cy1 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux1u1 vdd gate1 cx1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy1u1 vdd gate1 cy1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb1u1 vb cy1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

xrcx2 cx2 cancel2 vss sky130_fd_pr__res_high_po w=0.35 l=51.70
xrcy2 cy2 cancel2 vss sky130_fd_pr__res_high_po w=0.35 l=51.70
xcca2u0 vb cx2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc2u0 cx2 vss cy2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux2u0 vdd gate2 cx2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy2u0 vdd gate2 cy2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb2u0 vb cy2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca2u1 vb cx2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc2u1 cx2 vss cy2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux2u1 vdd gate2 cx2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy2u1 vdd gate2 cy2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb2u1 vb cy2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca2u2 vb cx2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc2u2 cx2 vss cy2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux2u2 vdd gate2 cx2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy2u2 vdd gate2 cy2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb2u2 vb cy2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca2u3 vb cx2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc2u3 cx2 vss cy2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux2u3 vdd gate2 cx2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy2u3 vdd gate2 cy2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb2u3 vb cy2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

xrcx3 cx3 cancel3 vss sky130_fd_pr__res_high_po w=0.35 l=25.26
xrcy3 cy3 cancel3 vss sky130_fd_pr__res_high_po w=0.35 l=25.26
xcca3u0 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u0 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u0 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u0 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u0 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u1 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u1 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u1 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u1 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u1 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u2 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u2 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u2 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u2 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u2 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u3 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u3 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u3 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u3 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u3 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u4 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u4 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u4 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u4 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u4 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u5 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u5 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u5 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u5 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u5 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u6 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u6 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u6 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u6 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u6 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcca3u7 vb cx3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xmc3u7 cx3 vss cy3 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 nf=3 ad=1.276 as=1.276 pd=9.68 ps=9.68
xcux3u7 vdd gate3 cx3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcuy3u7 vdd gate3 cy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccb3u7 vb cy3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

.ends finsco_bank
