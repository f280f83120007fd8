* finsco frequency model: transistor frequencies and steady cycles, eight codes a run

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* The tank starts from three 20 fC kicks (about 25 mV) once vb is most of
* the way up, and is full by about 15 ns. The kicks end before the first
* read window, so no breakpoint falls in one.
ikick xdut.da xdut.db pwl(0 0 8n 0 8.01n 1m 8.03n 1m 8.04n 0 10n 0 10.01n 1m 10.03n 1m 10.04n 0
+ 12n 0 12.01n 1m 12.03n 1m 12.04n 0)

* code3 holds group and code[2:0] walks 0 to 7, the first code from the
* start and each later one for t_code. Every code is read over its last
* t_read, 12 ns after its edge, which is three time constants of the
* bank's bias. python3 -m finsco.frequency runs both groups side by side.
.param group=0
.param t_first=12n t_code=20n t_read=8n
venable endrive 0 pwl(0 0 0.5n 0 0.6n {vdd})
vdata datadrive 0 0
vcode3 code3drive 0 {vdd*group}
vcode2 code2drive 0 pulse(0 {vdd} {t_first+4*t_code} 0.1n 0.1n {4*t_code-0.1n} {8*t_code})
vcode1 code1drive 0 pulse(0 {vdd} {t_first+2*t_code} 0.1n 0.1n {2*t_code-0.1n} {4*t_code})
vcode0 code0drive 0 pulse(0 {vdd} {t_first+t_code} 0.1n 0.1n {t_code-0.1n} {2*t_code})

* 5 ps fixed step: the trapezoidal rule reads the carrier low by about
* (2 pi f h)^2 / 12, 0.05 % at 2.5 GHz
.save v(xdut.da) v(xdut.db) v(xdut.ga) v(xdut.gb) v(xdut.vb)
.options klu
.tran 5p {t_first+8*t_code+0.2n} 0 5p

.control
run
write model.raw
.endc
.end
