* finsco_core start-up loop gain at resonance with the transformer alone, every code

.include cells/finsco_core.spice
.include cells/finsco_xfmr.spice

xcore vdd 0 da db ga gb vb code3 code2 code1 code0 data finsco_core
xxfmr da db ga gb vb finsco_xfmr

* 0.5 A into da and out of db
iprobea 0 da dc 0 ac 0.5
iprobeb 0 db dc 0 ac 0.5 180

.param bit3=0 bit2=0 bit1=0 bit0=0 rbias=5k
vsupply vdd 0 {vdd}

* CENTRE TAP
* vb comes from a copy of the bias block's replica branch, so it follows
* process and temperature, and reaches the tap through its own resistance
* with the bias block's 0.3 pF of decoupling.
ireference vdd replica 10u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
rbias replica vb {rbias}
cbias vb 0 0.3p

* INPUT DRIVE
vdata datadrive 0 0
vcode3 code3drive 0 {bit3*vdd}
vcode2 code2drive 0 {bit2*vdd}
vcode1 code1drive 0 {bit1*vdd}
vcode0 code0drive 0 {bit0*vdd}
rdata datadrive data 1k
rcode3 code3drive code3 1k
rcode2 code2drive code2 1k
rcode1 code1drive code1 1k
rcode0 code0drive code0 1k

.control
set num_threads=1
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
  let gm1 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm3 = @m.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
  set opplot = $curplot
  ac lin 341 1.5g 3.2g
  let gm1 = {$opplot}.gm1
  let gm3 = {$opplot}.gm3
  let admittance = 0.5 / (v(da) - v(db))
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  let a0 = mag((v(ga) - v(gb)) / (v(da) - v(db)))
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
    echo "code $&code: no resonance between 1.5 and 3.2 GHz"
  end
  let code = code + 1
end
if misses = 0
  print gain_min a0_min
end
.endc
.end
