* finsco top level, wiring only

.subckt finsco vdd vss en iref vthr code3 code2 code1 code0 data ready lo_p lo_n
xbias vdd vss en iref vb finsco_bias
xxfmr da db ga gb vb finsco_xfmr
xcore vdd vss da db ga gb vb code3 code2 code1 code0 data finsco_core
xbuffer vdd vss en ga gb lo_p lo_n finsco_buffer
xdetector vdd vss en ga gb vthr ready finsco_detector

.ends finsco

.include finsco_bias.spice
.include finsco_xfmr.spice
.include finsco_core.spice
.include finsco_buffer.spice
.include finsco_detector.spice
