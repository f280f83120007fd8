* finsco data step, one half of the codes

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* The tank starts from four 40 aC kicks (about 50 uV each) while the bias
* comes up, not from the noise floor, whose breakpoints would vary the time
* step inside the read windows and move the carrier by hundreds of kHz.
ikick xdut.da xdut.db pwl(0 0 20n 0 20.01n 4u 20.02n 0 40n 0 40.01n 4u 40.02n 0
+ 60n 0 60.01n 4u 60.02n 0 80n 0 80.01n 4u 80.02n 0)

* code3 holds group from the start and code[2:0] walks 0 to 7, 64 ns a
* code from 166 ns. Data toggles every 8 ns throughout, and the last four
* 8 ns slots of a code (data low, high, low, high) are read after 32 ns of
* bank settling, about six bias time constants at tt. Against 48 ns the
* step moved by no more than between two runs whose kicks were 1 ns apart.
* python3 -m finsco.datastep runs both groups side by side.
.param group=0
.param t_first=166n t_code=64n t_slot=8n
venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 pulse(0 {vdd} {t_first+t_slot} 0.1n 0.1n {t_slot-0.1n} {2*t_slot})
vcode0 code0drive 0 pulse(0 {vdd} {t_first+t_code} 0.1n 0.1n {t_code-0.1n} {2*t_code})
vcode1 code1drive 0 pulse(0 {vdd} {t_first+2*t_code} 0.1n 0.1n {2*t_code-0.1n} {4*t_code})
vcode2 code2drive 0 pulse(0 {vdd} {t_first+4*t_code} 0.1n 0.1n {4*t_code-0.1n} {8*t_code})
vcode3 code3drive 0 {vdd*group}

* fixed 10 ps step: with no breakpoint inside a window the trapezoidal
* error of about 5 MHz depends only on the carrier, and it shrinks the step
* by about 0.6 % (3 kHz). The error of each cycle also depends on where it
* falls on the grid, which finsco.datastep fits out, and a code whose
* period is close to a whole number of steps is read again alone at
* 9.85 ps. Letting the truncation-error control place the steps (trtol=1)
* took the grid term out but moved the step by up to 43 kHz between code
* timings. The crossings are read from the raw file, since
* a control-mode measure keeps only seven digits (1 ps here, or 400 kHz in
* an 8 ns window). The data switch gate (datab) goes with them, to show it
* is up as each window opens.
.save v(xdut.da) v(xdut.db) v(xdut.xcore.xmod.datab) v(vdd) v(xdut.vb)
.options klu
.tran 10p {t_first+8*t_code} 0 10p

.control
run
write datastep.raw v(xdut.da) v(xdut.db) v(xdut.xcore.xmod.datab) v(vdd) v(xdut.vb)
.endc
.end
