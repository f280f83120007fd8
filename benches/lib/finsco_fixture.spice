* The deck drives endrive, datadrive and code0drive to code3drive.

.param vthr_level=0.25 supply_offset=0 driver_offset=0 driver_load=20f
* tank floor: 0.28 uA rms held for 100 ps is 1.3e-23 A2/Hz at 2.44 GHz,
* after the hold's 0.9 dB sinc loss there. Each step is a breakpoint, so
* the longer hold saves simulation time for the same density.
.param floor_sigma=0.28u floor_step=100p

* SUPPLY AND REFERENCES
* iref comes off the bench supply through the chip's reference mirror, so
* power_mw counts it and the pin sees a real compliance limit
vsupply vdd 0 {vdd+supply_offset}
xreference vdd 0 iref finsco_reference
vthreshold thresholddrive 0 {vthr_level}
rthreshold thresholddrive vthr 10k

* INPUT DRIVE
renable endrive en 1k
rdata datadrive data 1k
rcode3 code3drive code3 1k
rcode2 code2drive code2 1k
rcode1 code1drive code1 1k
rcode0 code0drive code0 1k

* LOADS
* the PA drivers hang from vdd through their own source, which the pulling
* bench moves; power still reaches the bench through vsupply
vdriver driversupply vdd {driver_offset}
xdriverp driversupply 0 lo_p driverp finsco_padriver cload={driver_load}
xdrivern driversupply 0 lo_n drivern finsco_padriver cload={driver_load}
xreadyload vdd 0 ready readyload finsco_logicload

.include finsco_padriver.spice
.include finsco_reference.spice
.include finsco_logicload.spice
