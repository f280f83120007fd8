* finsco supply pushing at code 8, vdd plus and minus 25 mV

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* The tank starts from four 40 aC kicks (about 50 uV each) while the bias
* comes up, not from the noise floor, whose breakpoints would vary the time
* step inside the read windows and move the carrier by hundreds of kHz.
ikick xdut.da xdut.db pwl(0 0 20n 0 20.01n 4u 20.02n 0 40n 0 40.01n 4u 40.02n 0
+ 60n 0 60.01n 4u 60.02n 0 80n 0 80.01n 4u 80.02n 0)

venable endrive 0 pwl(0 0 5n 0 5.1n {vdd+supply_offset})
vdata datadrive 0 0
vcode3 code3drive 0 {vdd+supply_offset}
vcode2 code2drive 0 0
vcode1 code1drive 0 0
vcode0 code0drive 0 0

.save v(xdut.da) v(xdut.db)
.options klu
* 10 ps step: the trapezoidal frequency error is the same in both runs
.tran 10p 160n 0 10p

.control
let low = -1
let high = -1
foreach offset -25m 25m
  alterparam supply_offset = $offset
  reset
  run
  let tank = v(xdut.da) - v(xdut.db)
  let first = -1
  let last = -1
  meas tran first when tank=0 rise=1 td=120n
  meas tran last when tank=0 rise=81 td=120n
  if first > 0 & last > first & low < 0
    let low = 80 / (last - first)
  else
    if first > 0 & last > first
      let high = 80 / (last - first)
    end
  end
end
if low > 0 & high > 0
  let mhz_per_v = abs(high - low) / 50m / 1e6
  print mhz_per_v
end
.endc
.end
