* finsco start-up: wake at code 15, then code 0 from 200 ns

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

* code 15 is the slowest start; code 0 gives the PA driver its shortest
* half period, so it follows once ready is up at any legal time
venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 0
vcode3 code3drive 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vcode2 code2drive 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vcode1 code1drive 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vcode0 code0drive 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

.save v(en) v(ready) v(driverp) v(drivern) v(xdut.da) v(xdut.db) v(xdut.vb) v(vthr)
.save v(xdut.xdetector.half) v(vdd) i(vsupply) v(thresholddrive) i(vthreshold)
.save v(endrive) i(venable) v(datadrive) i(vdata)
.save v(code3drive) i(vcode3) v(code2drive) i(vcode2) v(code1drive) i(vcode1) v(code0drive) i(vcode0)
.options klu
.tran 5p 250n 0 5p

.control
run
let tank = v(xdut.da) - v(xdut.db)
let supply = v(vdd)[0]
let half = supply / 2
let ok = 1

* READY
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
if t_ready > t_en & t_en > 0
  let t_ready_ns = (t_ready - t_en) * 1e9
  print t_ready_ns
else
  let ok = 0
  echo "ready never rose"
end

* BIAS APPROACH
* overshoot of vb before ready over its settled value at code 15
let vbfinal = -1
let vbpeak = -1
meas tran vbfinal avg v(xdut.vb) from=185n to=195n
meas tran vbpeak max v(xdut.vb) from=$&t_en to=$&t_ready
if vbfinal > 0 & t_ready > t_en
  let vb_overshoot_mv = (vbpeak - vbfinal) * 1e3
  print vb_overshoot_mv
end

* DETECTOR MARGIN
* comparator input from the rectifier against vthr until the tank first
* reaches 10 mV
let t_small = -1
let holdpeak = -1
let threshold = -1
let magnitude = abs(tank)
meas tran t_small when magnitude=10m rise=1
if t_small > t_en
  meas tran holdpeak max v(xdut.xdetector.half) from=$&t_en to=$&t_small
  meas tran threshold avg v(vthr) from=$&t_en to=$&t_small
  let detector_margin_mv = (threshold - holdpeak) * 1e3
  print detector_margin_mv
end

* DRIVER SWING AFTER READY
* worst of 2 ns windows at ready, before the code change and at code 0
let worst = 1e3
let window = 0
while window < 4
  if window = 0
    let tfrom = t_ready
  end
  if window = 1
    let tfrom = 193n
  end
  if window = 2
    let tfrom = 215n
  end
  if window = 3
    let tfrom = 247n
  end
  let tto = tfrom + 2n
  let pmax = -1
  let pmin = -1
  let nmax = -1
  let nmin = -1
  meas tran pmax max v(driverp) from=$&tfrom to=$&tto
  meas tran pmin min v(driverp) from=$&tfrom to=$&tto
  meas tran nmax max v(drivern) from=$&tfrom to=$&tto
  meas tran nmin min v(drivern) from=$&tfrom to=$&tto
  let swing = 100 * min(pmax - pmin, nmax - nmin) / supply
  let worst = min(worst, swing)
  let window = window + 1
end
if ok = 1
  let driver_swing_pct = worst
  print driver_swing_pct
end

* POWER, CURRENT AND SWING AT CODE 15
* every source of the bench, after ready
let supplied = v(vdd) * i(vsupply) + v(thresholddrive) * i(vthreshold) + v(endrive) * i(venable)
let driven = v(datadrive) * i(vdata) + v(code3drive) * i(vcode3) + v(code2drive) * i(vcode2)
let power = -(supplied + driven + v(code1drive) * i(vcode1) + v(code0drive) * i(vcode0))
let tfrom = t_ready + 5n
let tto = 195n
let average = -1
let current = 0
let peak = -1
meas tran average avg power from=$&tfrom to=$&tto
meas tran current avg i(vsupply) from=$&tfrom to=$&tto
meas tran peak max tank from=$&tfrom to=$&tto
if ok = 1 & average > 0
  let power_mw = average * 1e3
  let idd_ma = -current * 1e3
  let swing_mv = peak * 1e3
  print power_mw idd_ma swing_mv
end
.endc
.end
