* finsco frequency model: port admittance of the IP less its transformer, every code

.include cells/finsco.spice
.include benches/lib/finsco_fixture.spice

* The top level's wiring with the transformer left out. A copy of
* finsco_xfmr here would be replaced by the sign-off netlist's own.
.subckt finsco_ports vdd vss en iref vthr code3 code2 code1 code0 data ready lo_p lo_n
xbias vdd vss en iref vb finsco_bias
xcore vdd vss da db ga gb vb code3 code2 code1 code0 data finsco_core
xbuffer vdd vss en ga gb lo_p lo_n finsco_buffer
xdetector vdd vss en ga gb vthr ready finsco_detector
.ends finsco_ports

xdut vdd 0 en iref vthr code3 code2 code1 code0 data ready lo_p lo_n finsco_ports

* WINDING DC PATHS
* The windings carry no DC current, so the operating point is the whole
* IP's with ga = gb = vb. At the carrier 1 H is an open circuit.
lprimarydc xdut.da xdut.db 1
lsecondarydca xdut.ga xdut.vb 1
lsecondarydcb xdut.gb xdut.vb 1

* PORT DRIVE
* 1 A differential into the primary (da to db), and into the secondary
* (ga to gb) once the AC magnitudes are swapped
iprimarya 0 xdut.da dc 0 ac 1
iprimaryb xdut.db 0 dc 0 ac 1
isecondarya 0 xdut.ga dc 0 ac 0
isecondaryb xdut.gb 0 dc 0 ac 0

* en is high, and the nodeset puts the bias latch in its stopped state,
* as in the walk runs
.param bit3=0 bit2=0 bit1=0 bit0=0
venable endrive 0 {vdd}
.nodeset v(xdut.xbias.armed)=0 v(xdut.xbias.stopped)={vdd}
vdata datadrive 0 0
vcode3 code3drive 0 {bit3*vdd}
vcode2 code2drive 0 {bit2*vdd}
vcode1 code1drive 0 {bit1*vdd}
vcode0 code0drive 0 {bit0*vdd}

.options klu

.control
* Each code's operating point goes to opN.raw with the device quantities
* that finsco.frequency saves, and the node voltages of each drive to
* acN-primary.txt and acN-secondary.txt.
set wr_singlescale
set wr_vecnames
option numdgt=12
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
  set name = $&code
  reset
  op
  write op{$name}.raw
  ac lin 21 2.0g 3.0g
  wrdata ac{$name}-primary.txt all
  alter iprimarya acmag = 0
  alter iprimaryb acmag = 0
  alter isecondarya acmag = 1
  alter isecondaryb acmag = 1
  ac lin 21 2.0g 3.0g
  wrdata ac{$name}-secondary.txt all
  let code = code + 1
end
.endc
.end
