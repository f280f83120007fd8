* bench around a two-device core
.include probe_core.spice
xdut vdd 0 da db ga gb core
.control
op
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
.endc
.end
