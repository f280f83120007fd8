* finsco data step at every code

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
ifloor xdut.da xdut.db trrandom(2 {floor_step} 0 {floor_sigma} 0)

* each code lasts 80 ns from 150 ns. Data toggles every 8 ns throughout,
* and the last four 8 ns slots of a code (data low, high, low, high) are
* read after 48 ns of bank settling, about ten bias time constants at tt.
.param t_first=150n t_code=80n t_slot=8n
venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 pulse(0 {vdd} {t_first+t_slot} 0.1n 0.1n {t_slot-0.1n} {2*t_slot})
vcode0 code0drive 0 pulse(0 {vdd} {t_first+t_code} 0.1n 0.1n {t_code-0.1n} {2*t_code})
vcode1 code1drive 0 pulse(0 {vdd} {t_first+2*t_code} 0.1n 0.1n {2*t_code-0.1n} {4*t_code})
vcode2 code2drive 0 pulse(0 {vdd} {t_first+4*t_code} 0.1n 0.1n {4*t_code-0.1n} {8*t_code})
vcode3 code3drive 0 pulse(0 {vdd} {t_first+8*t_code} 0.1n 0.1n {8*t_code-0.1n} {16*t_code})

* fixed 4 ps step: the trapezoidal error of about 1 MHz is then the same
* in every window and cancels in the step to under 1 kHz
.save v(xdut.da) v(xdut.db)
.options klu
.tran 4p 1430n 0 4p

.control
run
let tank = v(xdut.da) - v(xdut.db)
let step_min_khz = 1e9
let step_max_khz = -1e9
let null_khz = 0
let misses = 0
let code = 0
while code < 16
  let frequency = vector(4)
  let window = 0
  while window < 4
    let start = 150n + code * 80n + 48n + window * 8n + 1.5n
    let first = -1
    let last = -1
    meas tran first when tank=0 rise=1 td=$&start
    meas tran last when tank=0 rise=14 td=$&start
    if first > 0 & last > first & last < start + 6.5n
      let frequency[window] = 13 / (last - first)
    else
      let misses = misses + 1
    end
    let window = window + 1
  end
  * weights -1, 3, -3, 1 cancel a linear drift of the carrier; vb is still
  * settling from the code edge with its 30 ns time constant
  let step = (3 * frequency[1] + frequency[3] - 3 * frequency[2] - frequency[0]) / 4 / 1e3
  let drift = abs(frequency[2] - frequency[0]) / 1e3
  echo "code $&code: step $&step kHz, drift $&drift kHz"
  let step_min_khz = min(step_min_khz, step)
  let step_max_khz = max(step_max_khz, step)
  let null_khz = max(null_khz, drift)
  let code = code + 1
end
if misses = 0
  print step_min_khz step_max_khz null_khz
end
.endc
.end
