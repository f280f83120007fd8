* finsco start-up loop gain at resonance, every code

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco

* 0.5 A into da and out of db
iprobea 0 xdut.da dc 0 ac 0.5
iprobeb 0 xdut.db dc 0 ac 0.5 180

.param bit3=0 bit2=0 bit1=0 bit0=0 awake=1
venable endrive 0 {awake*vdd}
vdata datadrive 0 0
vcode3 code3drive 0 {bit3*vdd}
vcode2 code2drive 0 {bit2*vdd}
vcode1 code1drive 0 {bit1*vdd}
vcode0 code0drive 0 {bit0*vdd}

.control
* The loop gain is Gn / (Gn + Re Y), after Babaie et al., section II-C:
* Gn = (A0 gm1 + (A0 - 1) gm3) / 2 is the negative conductance the two
* pairs present across the primary, and Y = Gloss - Gn is the primary's
* admittance with the loop closed, read where its imaginary part is zero.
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
  reset
  op
  let gm1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm3 = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
  set opplot = $curplot
  ac lin 281 1.8g 3.2g
  let gm1 = {$opplot}.gm1
  let gm3 = {$opplot}.gm3
  let admittance = 0.5 / (v(xdut.da) - v(xdut.db))
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  let a0 = mag((v(xdut.ga) - v(xdut.gb)) / (v(xdut.da) - v(xdut.db)))
  let fzero = -1
  meas ac fzero when susceptance=0 rise=1
  if fzero > 0
    meas ac net find conductance at=$&fzero
    meas ac ratio find a0 at=$&fzero
    let negative = (ratio * gm1 + (ratio - 1) * gm3) / 2
    let gain = negative / (negative + net)
    echo "code $&code: loop gain $&gain, a0 $&ratio, Re Y $&net S, gm1 $&gm1, gm3 $&gm3 at $&fzero Hz"
    let gain_min = min(gain_min, gain)
    let a0_min = min(a0_min, ratio)
  else
    let misses = misses + 1
    echo "code $&code: no resonance between 1.8 and 3.2 GHz"
  end
  let code = code + 1
end
if misses = 0
  print gain_min a0_min
end

* TANK FLOOR
* The transient benches start the tank from trrandom sized for 50 uV rms.
* For comparison, the tank's own differential noise asleep at code 8,
* where every device is off and only the passives make noise.
alterparam awake = 0
alterparam bit3 = 1
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
noise v(xdut.da, xdut.db) iprobea lin 601 1g 4g
let tank_noise_uv = onoise_total * 1e6
print tank_noise_uv
.endc
.end
