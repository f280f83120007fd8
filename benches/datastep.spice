* finsco data step at every code

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

* each code lasts 80 ns from 150 ns. Data toggles every 8 ns throughout,
* and the last four 8 ns slots of a code (data low, high, low, high) are
* read after 48 ns of bank settling, about ten bias time constants at tt.
.param t_first=150n t_code=80n t_slot=8n
venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 pulse(0 {vdd} {t_first+t_slot} 0.1n 0.1n {t_slot-0.1n} {2*t_slot})
vcode0 code0drive 0 pulse(0 {vdd} {t_first+t_code} 0.1n 0.1n {t_code-0.1n} {2*t_code})
vcode1 code1drive 0 pulse(0 {vdd} {t_first+2*t_code} 0.1n 0.1n {2*t_code-0.1n} {4*t_code})
vcode2 code2drive 0 pulse(0 {vdd} {t_first+4*t_code} 0.1n 0.1n {4*t_code-0.1n} {8*t_code})
vcode3 code3drive 0 pulse(0 {vdd} {t_first+8*t_code} 0.1n 0.1n {8*t_code-0.1n} {16*t_code})

* fixed 4 ps step: the trapezoidal error of about 1 MHz is then the same
* in every window and cancels in the step to under 1 kHz. The crossings
* are read from the raw file, since a control-mode measure keeps only
* seven digits (1 ps here, or 400 kHz in an 8 ns window). The data switch
* gate (datab) goes with them, to show it is up as each window opens.
.save v(xdut.da) v(xdut.db) v(xdut.xcore.xmod.datab) v(vdd)
.options klu
.tran 4p 1430n 0 4p

.control
run
write datastep.raw v(xdut.da) v(xdut.db) v(xdut.xcore.xmod.datab) v(vdd)
.endc
.end
