* finsco loop gain at the start-up operating point, every code

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

* finsco wired as in its top level, with the loop opened between the
* secondary ends (gax, gbx) and everything they drive (ga, gb)
xbias vdd 0 en iref vb finsco_bias
xxfmr da db gax gbx vb finsco_xfmr
xcore vdd 0 da db ga gb code3 code2 code1 code0 data finsco_core
xbuffer vdd 0 en ga gb lo_p lo_n finsco_buffer
xdetector vdd 0 en ga gb vthr ready finsco_detector

* DIFFERENTIAL INJECTION
* voltage (va = 1) and current (ia = 1) runs; Middlebrook's double
* injection gives T = (1 - Tv Ti) / (2 - Tv - Ti) in the positive
* feedback sense, with Tv = v(gax, gbx) / v(ga, gb) and Ti the ratio of
* the returned to the total differential current
.param va=1 ia=0 bit3=0 bit2=0 bit1=0 bit0=0
vinjecta ga gax dc 0 ac {va}
vinjectb gb gbx dc 0 ac {va} 180
iinjecta 0 ga dc 0 ac {ia}
iinjectb 0 gb dc 0 ac {ia} 180

venable endrive 0 {vdd}
vdata datadrive 0 0
vcode3 code3drive 0 {bit3*vdd}
vcode2 code2drive 0 {bit2*vdd}
vcode1 code1drive 0 {bit1*vdd}
vcode0 code0drive 0 {bit0*vdd}

.control
let gain_min = 1e3
let a0_min = 1e3
let misses = 0
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam bit3 = $&bit3
  alterparam bit2 = $&bit2
  alterparam bit1 = $&bit1
  alterparam bit0 = $&bit0
  alterparam va = 1
  alterparam ia = 0
  reset
  ac lin 281 1.8g 3.2g
  let tv = (v(gax) - v(gbx)) / (v(ga) - v(gb))
  let a0 = mag((v(gax) - v(gbx)) / (v(da) - v(db)))
  set voltageplot = $curplot
  alterparam va = 0
  alterparam ia = 1
  reset
  ac lin 281 1.8g 3.2g
  let returned = i(vinjectb) - i(vinjecta)
  let ti = returned / (returned + 2)
  let tv = $voltageplot.tv
  let a0 = $voltageplot.a0
  let loop = (1 - tv * ti) / (2 - tv - ti)
  let loopreal = real(loop)
  let loopimag = imag(loop)
  let fzero = -1
  meas ac fzero when loopimag=0 fall=1
  if fzero > 0
    meas ac gain find loopreal at=$&fzero
    meas ac ratio find a0 at=$&fzero
    echo "code $&code: loop gain $&gain, a0 $&ratio at $&fzero Hz"
    let gain_min = min(gain_min, gain)
    let a0_min = min(a0_min, ratio)
  else
    let misses = misses + 1
    echo "code $&code: no phase crossing"
  end
  let code = code + 1
end
if misses = 0
  print gain_min a0_min
end
.endc
.end
