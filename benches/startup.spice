* finsco start-up: wake at code 15, short sleep, second wake, code 0 and back after ready

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

* Code 15 is the slowest start and code 0 gives the PA driver its shortest
* half period; both code edges move the whole bank while ready is high.
* The second wake follows 5 ns of sleep, again at code 15, and the code
* edges come 95 ns after it, once vb has settled. Each wake has 150 ns
* before the next event, so a late ready still reads as late.
.param t_wake=5n t_sleep=160n t_wake2=165n t_code0=260n t_code15=300n t_stop=330n
.csparam t_code0={t_code0}
.csparam t_sleep={t_sleep}
.csparam t_wake2={t_wake2}
.csparam t_stop={t_stop}
venable endrive 0 pwl(0 0 {t_wake} 0 {t_wake+0.1n} {vdd} {t_sleep} {vdd} {t_sleep+0.1n} 0 {t_wake2} 0 {t_wake2+0.1n} {vdd})
vdata datadrive 0 0
vcode3 code3drive 0 pwl(0 {vdd} {t_code0} {vdd} {t_code0+0.1n} 0 {t_code15} 0 {t_code15+0.1n} {vdd})
vcode2 code2drive 0 pwl(0 {vdd} {t_code0} {vdd} {t_code0+0.1n} 0 {t_code15} 0 {t_code15+0.1n} {vdd})
vcode1 code1drive 0 pwl(0 {vdd} {t_code0} {vdd} {t_code0+0.1n} 0 {t_code15} 0 {t_code15+0.1n} {vdd})
vcode0 code0drive 0 pwl(0 {vdd} {t_code0} {vdd} {t_code0+0.1n} 0 {t_code15} 0 {t_code15+0.1n} {vdd})

.save v(en) v(ready) v(driverp) v(drivern) v(xdut.da) v(xdut.db) v(xdut.vb) v(iref) v(vthr)
.save v(xdut.xdetector.half) v(vdd) i(vsupply) v(thresholddrive) i(vthreshold)
.save v(endrive) i(venable) v(datadrive) i(vdata)
.save v(code3drive) i(vcode3) v(code2drive) i(vcode2) v(code1drive) i(vcode1) v(code0drive) i(vcode0)
* bank switch nodes under the flat names of the drawn core
.save v(code3) v(code2) v(code1) v(code0)
.save v(xdut.xcore.xbank_xp0) v(xdut.xcore.xbank_yp0) v(xdut.xcore.xbank_xs0) v(xdut.xcore.xbank_ys0)
.save v(xdut.xcore.xbank_xp1) v(xdut.xcore.xbank_yp1) v(xdut.xcore.xbank_xs1) v(xdut.xcore.xbank_ys1)
.save v(xdut.xcore.xbank_xp2) v(xdut.xcore.xbank_yp2) v(xdut.xcore.xbank_xs2) v(xdut.xcore.xbank_ys2)
.save v(xdut.xcore.xbank_xp3) v(xdut.xcore.xbank_yp3) v(xdut.xcore.xbank_xs3) v(xdut.xcore.xbank_ys3)
.options klu
* 20 ps step: against 10 ps, ready moved by 0.6 % at tt and 0.2 % at ss_cold, power by
* 0.5 %, and the PA-driver swing not at all
.tran 20p {t_stop} 0 20p

.control
run
write startup.raw v(vdd) v(en) v(ready) v(driverp) v(drivern) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.xbank_xp0) v(xdut.xcore.xbank_yp0) v(xdut.xcore.xbank_xs0) v(xdut.xcore.xbank_ys0) v(xdut.xcore.xbank_xp1) v(xdut.xcore.xbank_yp1) v(xdut.xcore.xbank_xs1) v(xdut.xcore.xbank_ys1) v(xdut.xcore.xbank_xp2) v(xdut.xcore.xbank_yp2) v(xdut.xcore.xbank_xs2) v(xdut.xcore.xbank_ys2) v(xdut.xcore.xbank_xp3) v(xdut.xcore.xbank_yp3) v(xdut.xcore.xbank_xs3) v(xdut.xcore.xbank_ys3)
let tank = v(xdut.da) - v(xdut.db)
let magnitude = abs(tank)
let supply = v(vdd)[0]
let half = supply / 2

* READY, BOTH WAKES
* ready must be low at the end of the sleep, or the second wake has no edge
let t_en = -1
let t_ready = -1
let t_en2 = -1
let t_ready2 = -1
let asleep = 1
meas tran t_en when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_en2 when v(en)=half rise=2
meas tran asleep find v(ready) at=$&t_wake2
meas tran t_ready2 when v(ready)=half rise=1 td=$&t_wake2
let wake1_ns = (t_ready - t_en) * 1e9
let wake2_ns = (t_ready2 - t_en2) * 1e9
print wake1_ns wake2_ns
if t_ready > t_en & t_en > 0 & asleep < half & t_ready2 > t_en2 & t_en2 > 0
  let t_ready_ns = max(wake1_ns, wake2_ns)
  print t_ready_ns
else
  echo "ready did not rise on both wakes, or stayed high through the sleep"
end

* AMPLITUDE AT THE READY EDGE
let edge = -1
let tfrom = t_ready - 0.5n
meas tran edge max magnitude from=$&tfrom to=$&t_ready
if edge > 0
  let ready_amplitude_mv = edge * 1e3
  print ready_amplitude_mv
end

* BIAS APPROACH AND HEADROOM
* overshoot of vb before ready over its settled value at code 15, the
* headroom of vb and of the iref pin, and the largest move of vb over
* both code edges. The move is taken on 1 ns averages, because vb
* carries ripple at twice the carrier.
let vbfinal = -1
let vbpeak = -1
let irefpin = -1
let tfrom = t_code0 - 10n
meas tran vbfinal avg v(xdut.vb) from=$&tfrom to=$&t_code0
meas tran irefpin avg v(iref) from=$&tfrom to=$&t_code0
meas tran vbpeak max v(xdut.vb) from=$&t_en to=$&t_ready
let vblow = 1e3
let vbhigh = -1e3
let tfrom = t_code0
while tfrom < t_stop - 1n
  let tto = tfrom + 1n
  let vbmean = -1
  meas tran vbmean avg v(xdut.vb) from=$&tfrom to=$&tto
  let vblow = min(vblow, vbmean)
  let vbhigh = max(vbhigh, vbmean)
  let tfrom = tto
end
if vbfinal > 0 & t_ready > t_en
  let vb_overshoot_mv = (vbpeak - vbfinal) * 1e3
  let vb_headroom_mv = (supply - vbfinal) * 1e3
  let iref_headroom_mv = (supply - irefpin) * 1e3
  let vb_code_step_mv = max(vbhigh - vbfinal, vbfinal - vblow) * 1e3
  print vb_overshoot_mv vb_headroom_mv iref_headroom_mv vb_code_step_mv
end

* DETECTOR MARGIN
* comparator input from the rectifier against vthr until the tank first
* reaches 10 mV
let t_small = -1
let holdpeak = -1
let threshold = -1
meas tran t_small when magnitude=10m rise=1
if t_small > t_en
  meas tran holdpeak max v(xdut.xdetector.half) from=$&t_en to=$&t_small
  meas tran threshold avg v(vthr) from=$&t_en to=$&t_small
  let detector_margin_mv = (threshold - holdpeak) * 1e3
  print detector_margin_mv
end

* POWER, CURRENT AND SWING AT CODE 15
* every source of the bench, after ready
let supplied = v(vdd) * i(vsupply) + v(thresholddrive) * i(vthreshold) + v(endrive) * i(venable)
let driven = v(datadrive) * i(vdata) + v(code3drive) * i(vcode3) + v(code2drive) * i(vcode2)
let power = -(supplied + driven + v(code1drive) * i(vcode1) + v(code0drive) * i(vcode0))
let tfrom = t_ready + 5n
let tto = t_sleep - 5n
let average = -1
let current = 0
let peak = -1
meas tran average avg power from=$&tfrom to=$&tto
meas tran current avg i(vsupply) from=$&tfrom to=$&tto
meas tran peak max tank from=$&tfrom to=$&tto
if average > 0 & tto > tfrom
  let power_mw = average * 1e3
  let idd_ma = -current * 1e3
  let swing_mv = peak * 1e3
  print power_mw idd_ma swing_mv
end
.endc
.end
