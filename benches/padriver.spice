* PA-driver inverter alone: the input it needs to swing its 20 fF load

.include benches/lib/finsco_padriver.spice

.param freq=2.68g base=0 span=0.9 rail=0 centre=0.3 peak=0.9
vsupply vdd 0 {vdd}
vsquare squaredrive 0 pulse({base} {base+rail*vdd+(1-rail)*span} 0 20p 20p {0.5/freq-20p} {1/freq})
rsquare squaredrive squarein 100
vsine sinedrive 0 sin({centre} {peak} {freq})
rsine sinedrive sinein 100
xsquare vdd 0 squarein squareout finsco_padriver
xsine vdd 0 sinein sineout finsco_padriver

.save v(squareout) v(sineout) v(vdd)
.tran 1p 6n 0 1p

.control
* CASES
* 0: a square from vss to vdd at 2.44 GHz
* 1 to 5: squares of 0.9 V peak to peak at 2.68 GHz, low level -0.4 to 0 V
* 6 and 7: sines of 0.90 V peak about 0.3 V and 0.95 V peak about 0.25 V
* The swing is taken between the rails over the last 2 ns.
let square = vector(6)
let sine = vector(2)
let index = 0
while index < 8
  alterparam rail = 0
  alterparam freq = 2.68g
  if index = 0
    alterparam rail = 1
    alterparam base = 0
    alterparam freq = 2.44g
  end
  if index = 1
    alterparam base = -0.4
  end
  if index = 2
    alterparam base = -0.3
  end
  if index = 3
    alterparam base = -0.2
  end
  if index = 4
    alterparam base = -0.1
  end
  if index = 5
    alterparam base = 0
  end
  if index = 6
    alterparam centre = 0.3
    alterparam peak = 0.9
  end
  if index = 7
    alterparam centre = 0.25
    alterparam peak = 0.95
  end
  reset
  run
  let supply = v(vdd)[0]
  let top = -1
  let bottom = -1
  if index < 6
    meas tran top max v(squareout) from=4n to=6n
    meas tran bottom min v(squareout) from=4n to=6n
    let square[index] = 100 * (min(top, supply) - max(bottom, 0)) / supply
  else
    meas tran top max v(sineout) from=4n to=6n
    meas tran bottom min v(sineout) from=4n to=6n
    let sine[index - 6] = 100 * (min(top, supply) - max(bottom, 0)) / supply
  end
  let index = index + 1
end

let rail_square_pct = square[0]
let square_best_pct = vecmax(square[1,5])
let sine_090_pct = sine[0]
let sine_095_pct = sine[1]
print rail_square_pct square_best_pct sine_090_pct sine_095_pct
print square
.endc
.end
