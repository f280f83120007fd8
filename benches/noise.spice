* finsco phase-noise transient: one code from the operating point, then small steps of vb

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* en is high from the start, so the run begins at the operating point, where
* vb is within 1 mV of the level it settles to hundreds of ns after an
* enable edge (datastep, sign-off run of 1994d5e). From an enable edge vb was
* still 35 mV low 40 ns later at ss_hot. One 0.4 pC kick then puts the tank
* within a few ns of its steady amplitude. The tank's start lifts vb by 6
* to 8 mV (tt and ss_hot, revision 96d6bb8), which the replica returns only
* slowly, and the read windows see that level.
ikick xdut.da xdut.db pwl(0 0 {t_kick} 0 {t_kick+10p} 4m {t_kick+100p} 4m {t_kick+110p} 0)

* python3 -m finsco.noise sets the code
.param code=8
venable endrive 0 {vdd}
vdata datadrive 0 0
vcode3 code3drive 0 {vdd*floor(code/8)}
vcode2 code2drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0drive 0 {vdd*(code-2*floor(code/2))}

* VB STEPS
* Four 10 ns slots from t_steady, each read after t_gap: rest, vb up, vb
* down, rest. A 1 ns charge pulse at the start of a slot moves vb by
* about 8 mV on its 10.7 pF, which the replica (about 13 kohm) returns
* only slowly, so vb stays close to level through each window. The first
* window also gives the steady cycle.
.param t_kick=1n t_steady=10n t_slot=10n t_gap=2n vb_charge=100f
.param i_step={vb_charge/1n}
ivb 0 xdut.vb pwl(0 0 {t_steady+t_slot} 0 {t_steady+t_slot+10p} {i_step} {t_steady+t_slot+1n} {i_step}
+ {t_steady+t_slot+1.01n} 0 {t_steady+2*t_slot} 0 {t_steady+2*t_slot+10p} {-2*i_step}
+ {t_steady+2*t_slot+1n} {-2*i_step} {t_steady+2*t_slot+1.01n} 0 {t_steady+3*t_slot} 0
+ {t_steady+3*t_slot+10p} {i_step} {t_steady+3*t_slot+1n} {i_step} {t_steady+3*t_slot+1.01n} 0)

.save v(xdut.da) v(xdut.db) v(xdut.ga) v(xdut.gb) v(xdut.vb)
.options klu
* 5 ps step, so the trapezoidal error reads the carrier about 0.05 % low
.tran 5p {t_steady+4*t_slot+0.5n} 0 5p

.control
run
write noise.raw
.endc
.end
