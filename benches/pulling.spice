* finsco pulling by the PA drivers at code 8: load 20 to 40 fF, driver supply plus and minus 50 mV

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 0
vcode3 code3drive 0 {vdd}
vcode2 code2drive 0 0
vcode1 code1drive 0 0
vcode0 code0drive 0 0

.save v(xdut.da) v(xdut.db)
.options klu
* 10 ps step: the trapezoidal frequency error is the same in every run
.tran 10p 180n 0 10p

.control
* RUNS
* nominal, heavier load, driver supply up, driver supply down
let frequency = vector(4)
let misses = 0
let index = 0
while index < 4
  if index = 1
    alterparam driver_load = 40f
  else
    alterparam driver_load = 20f
  end
  if index = 2
    alterparam driver_offset = 50m
  end
  if index = 3
    alterparam driver_offset = -50m
  end
  if index < 2
    alterparam driver_offset = 0
  end
  reset
  run
  let tank = v(xdut.da) - v(xdut.db)
  let first = -1
  let last = -1
  meas tran first when tank=0 rise=1 td=130n
  meas tran last when tank=0 rise=81 td=130n
  if first > 0 & last > first
    let now = 80 / (last - first)
    let frequency[index] = now
    echo "run $&index: $&now Hz"
  else
    let misses = misses + 1
    echo "run $&index: no frequency"
  end
  let index = index + 1
end

* SHIFTS
if misses = 0
  let pulling_load_khz = (frequency[1] - frequency[0]) / 1e3
  let pulling_supply_khz = max(abs(frequency[2] - frequency[0]), abs(frequency[3] - frequency[0])) / 1e3
  print pulling_load_khz pulling_supply_khz
end
.endc
.end
