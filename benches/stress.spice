* finsco terminal stress: wake at code 0, data toggles, code 15 and back to 0 after vb has settled

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* The tank starts from four 40 aC kicks (about 50 uV each) while the bias
* comes up, not from the noise floor, whose breakpoints would only slow a
* bench that reads no start-up.
ikick xdut.da xdut.db pwl(0 0 20n 0 20.01n 4u 20.02n 0 40n 0 40.01n 4u 40.02n 0
+ 60n 0 60.01n 4u 60.02n 0 80n 0 80.01n 4u 80.02n 0)

* the data toggle and both code edges come after vb has settled
venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 pwl(0 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0)
vcode3 code3drive 0 pwl(0 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0)
vcode2 code2drive 0 pwl(0 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0)
vcode1 code1drive 0 pwl(0 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0)
vcode0 code0drive 0 pwl(0 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0)

* every node goes to the raw file for the terminal-pair search; interp is
* left out because it wrote corrupt samples when tstep was below tmax
.options klu
.tran 5p 250n 0 5p

.control
run
write stress.raw
let tank = v(xdut.da) - v(xdut.db)
let peak = -1
meas tran peak max tank from=120n to=150n
if peak > 0
  let swing_mv = peak * 1e3
  print swing_mv
end
.endc
.end
