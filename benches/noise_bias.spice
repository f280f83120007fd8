* finsco bias noise: vb at the operating point with en high

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco

* python3 -m finsco.noise sets the code
.param code=8
venable endrive 0 {vdd}
vdata datadrive 0 0
vcode3 code3drive 0 {vdd*floor(code/8)}
vcode2 code2drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0drive 0 {vdd*(code-2*floor(code/2))}

* No KLU: it breaks .noise. The supply serves as the noise input, which
* needs an AC value; only the output density is read.
.control
op
let vb_op = v(xdut.vb)
echo "vb_op = $&vb_op"
alter vsupply ac = 1
noise v(xdut.vb) vsupply dec 10 10k 100meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
