* finsco typical run: wake at code 8, then the code walk

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

* 100 ps edges; wake at 5 ns, walk from 160 ns. Each code is read over
* its last 12 ns, 28 ns after its edge, where the bank and vb have settled.
* Repeated wakes are the startup and wake benches' part.
.param t_walk=160n t_code=40n t_stop={t_walk+16*t_code}
.csparam t_walk={t_walk}
.csparam t_code={t_code}
venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 0
* code 8 until the walk, then 0 to 15 and hold 15
vcode3 code3drive 0 pwl(0 {vdd} {t_walk} {vdd} {t_walk+0.1n} 0 {t_walk+8*t_code} 0 {t_walk+8*t_code+0.1n} {vdd})
vcode2 code2drive 0 pwl(0 0 {t_walk+4*t_code} 0 {t_walk+4*t_code+0.1n} {vdd} {t_walk+8*t_code} {vdd} {t_walk+8*t_code+0.1n} 0
+ {t_walk+12*t_code} 0 {t_walk+12*t_code+0.1n} {vdd})
vcode1 code1drive 0 pulse(0 {vdd} {t_walk+2*t_code} 0.1n 0.1n {2*t_code-0.1n} {4*t_code})
vcode0 code0drive 0 pulse(0 {vdd} {t_walk+t_code} 0.1n 0.1n {t_code-0.1n} {2*t_code})

.save v(en) v(ready) v(driverp) v(drivern) v(xdut.da) v(xdut.db) v(xdut.vb) v(vdd) i(vsupply)
.options klu
* 10 ps step, which reads each code about 0.2 % low (trapezoidal
* frequency error); the range bench keeps 5 ps for the coarse rows
.tran 10p {t_stop} 0 10p

.control
run
write typ.raw v(vdd) v(en) v(ready) v(driverp) v(drivern)
let tank = v(xdut.da) - v(xdut.db)
let supply = v(vdd)[0]
let half = supply / 2

* READY
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
if t_ready > 0
  let t_ready_ns = (t_ready - t_en) * 1e9
  print t_ready_ns
end

* SWING AND CURRENT AT CODE 8
let start = t_ready + 10n
let stop = t_walk - 5n
let peak = -1
let current = 0
meas tran peak max tank from=$&start to=$&stop
meas tran current avg i(vsupply) from=$&start to=$&stop
if peak > 0
  let swing_mv = peak * 1e3
  let idd_ma = -current * 1e3
  print swing_mv idd_ma
end

* CODE WALK
* frequency over the last 12 ns of each code
set suffix = _ghz
let code = 0
while code < 16
  let tfrom = t_walk + (code + 1) * t_code - 12n
  let tto = tfrom + 12n
  let first = -1
  let last = -1
  meas tran first when tank=0 rise=1 td=$&tfrom
  meas tran last when tank=0 rise=21 td=$&tfrom
  if first > 0 & last > first & last < tto
    let f = 20 / (last - first) / 1e9
    if code < 10
      echo "f_code0$&code$suffix = $&f"
    else
      echo "f_code$&code$suffix = $&f"
    end
  else
    echo "no frequency at code $&code"
  end
  let code = code + 1
end

.endc
.end
