* finsco coarse range: code 15, then code 0

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco
* The tank starts from four 40 aC kicks (about 50 uV each) while the bias
* comes up, not from the noise floor, whose breakpoints would vary the time
* step inside the read windows and move the carrier by hundreds of kHz.
ikick xdut.da xdut.db pwl(0 0 20n 0 20.01n 4u 20.02n 0 40n 0 40.01n 4u 40.02n 0
+ 60n 0 60.01n 4u 60.02n 0 80n 0 80.01n 4u 80.02n 0)

venable endrive 0 pwl(0 0 5n 0 5.1n {vdd})
vdata datadrive 0 0
vcode3 code3drive 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
vcode2 code2drive 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
vcode1 code1drive 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
vcode0 code0drive 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)

.save v(xdut.da) v(xdut.db)
.options klu
.tran 5p 230n 0 5p

.control
run
let tank = v(xdut.da) - v(xdut.db)

* 30 cycles from 140 ns (code 15) and from 195 ns (code 0), each well
* after vb and the bank have settled
let first = -1
let last = -1
meas tran first when tank=0 rise=1 td=140n
meas tran last when tank=0 rise=31 td=140n
if first > 0 & last > first & last < 160n
  let f_low_ghz = 30 / (last - first) / 1e9
  print f_low_ghz
end

let first = -1
let last = -1
meas tran first when tank=0 rise=1 td=195n
meas tran last when tank=0 rise=31 td=195n
if first > 0 & last > first
  let f_high_ghz = 30 / (last - first) / 1e9
  print f_high_ghz
end

* SWING BALANCE
* single-ended peak-to-peak of da against db at each code, worse of the two
let imbalance = 0
let windows = 0
foreach window 140n 195n
  let from = $window
  let to = from + 12n
  let swing_a = -1
  let swing_b = -1
  meas tran swing_a pp v(xdut.da) from=$&from to=$&to
  meas tran swing_b pp v(xdut.db) from=$&from to=$&to
  if swing_a > 0 & swing_b > 0
    let imbalance = max(imbalance, 200 * abs(swing_a - swing_b) / (swing_a + swing_b))
    let windows = windows + 1
  end
end
if windows = 2
  let swing_imbalance_pct = imbalance
  print swing_imbalance_pct
end
.endc
.end
