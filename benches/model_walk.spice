* finsco frequency model: transistor frequencies and steady cycles, eight codes a run

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* en is high from the start, so the operating point holds the bias at its
* final value and the bias latch in its stopped state, which the nodeset
* picks. A 20 fC kick (about 25 mV) then starts the tank, which is full
* within 5 ns at every corner. Woken from en low, the bias took 60 ns at
* ss_cold.
ikick xdut.da xdut.db pwl(0 0 0.5n 0 0.51n 1m 0.53n 1m 0.54n 0)
.nodeset v(xdut.xbias.armed)=0 v(xdut.xbias.stopped)={vdd}

* code3 holds group and code[2:0] walks 0 to 7, the first code from the
* start and each later one for t_code. Every code is read over its last
* t_read, 12 ns after its edge (about three time constants of the bank's
* bias), and the first code 12 ns after the tank is full.
* python3 -m finsco.frequency runs both groups side by side.
.param group=0
.param t_first=4n t_code=20n t_read=8n
venable endrive 0 {vdd}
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
