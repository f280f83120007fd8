* finsco repeated wake: sleeps of 3, 5, 8, 12 and 20 ns between 150 ns wakes at code 15

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

.param t_on=150n sleep1=3n sleep2=5n sleep3=8n sleep4=12n sleep5=20n
.param wake1=5n wake2={wake1+t_on+sleep1} wake3={wake2+t_on+sleep2} wake4={wake3+t_on+sleep3}
.param wake5={wake4+t_on+sleep4} wake6={wake5+t_on+sleep5} t_stop={wake6+t_on}
.csparam t_on={t_on}
venable endrive 0 pwl(0 0
+ {wake1} 0 {wake1+0.1n} {vdd} {wake1+t_on} {vdd} {wake1+t_on+0.1n} 0
+ {wake2} 0 {wake2+0.1n} {vdd} {wake2+t_on} {vdd} {wake2+t_on+0.1n} 0
+ {wake3} 0 {wake3+0.1n} {vdd} {wake3+t_on} {vdd} {wake3+t_on+0.1n} 0
+ {wake4} 0 {wake4+0.1n} {vdd} {wake4+t_on} {vdd} {wake4+t_on+0.1n} 0
+ {wake5} 0 {wake5+0.1n} {vdd} {wake5+t_on} {vdd} {wake5+t_on+0.1n} 0
+ {wake6} 0 {wake6+0.1n} {vdd})
vdata datadrive 0 0
vcode3 code3drive 0 {vdd}
vcode2 code2drive 0 {vdd}
vcode1 code1drive 0 {vdd}
vcode0 code0drive 0 {vdd}

.save v(en) v(ready) v(xdut.da) v(xdut.db) v(vdd)
.options klu
* 10 ps step, as in the startup bench
.tran 10p {t_stop} 0 10p

.control
run
let tank = v(xdut.da) - v(xdut.db)
let magnitude = abs(tank)
let supply = v(vdd)[0]
let half = supply / 2

* EVERY WAKE
* A wake is early when ready rises with the tank below half of the
* amplitude that it holds at the end of the same wake, or when ready is
* still high as en rises.
let worst_ns = 0
let early = 0
let misses = 0
let wake = 1
while wake <= 6
  let t_en = -1
  let t_ready = -1
  meas tran t_en when v(en)=half rise=$&wake
  if wake > 1
    let asleep = 1
    meas tran asleep find v(ready) at=$&t_en
    if asleep > half
      let early = 1
      echo "wake $&wake: ready stayed high through the sleep"
    end
  end
  meas tran t_ready when v(ready)=half rise=1 td=$&t_en
  let t_end = t_en + t_on
  if t_ready > t_en & t_ready < t_end
    let tfrom = t_ready - 0.5n
    let edge = -1
    let settled = -1
    let tail = t_end - 5n
    meas tran edge max magnitude from=$&tfrom to=$&t_ready
    meas tran settled max magnitude from=$&tail to=$&t_end
    let delay_ns = (t_ready - t_en) * 1e9
    let share = edge / settled
    echo "wake $&wake: ready after $&delay_ns ns, tank at $&share of its settled amplitude"
    if share < 0.5
      let early = 1
    end
    if wake > 1
      let worst_ns = max(worst_ns, delay_ns)
    end
  else
    let misses = misses + 1
    echo "wake $&wake: ready did not rise within the wake"
  end
  let wake = wake + 1
end

if misses = 0
  let t_ready2_ns = worst_ns
  print t_ready2_ns
end
let early_ready = early
print early_ready
.endc
.end
