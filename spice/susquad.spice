.include sq_core.spice
.include sq_vtoi.spice
.include sq_outbuf.spice
.include sq_prescaler.spice
.include sq_preload.spice

.subckt susquad clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd vss
xvtoi vring kick vctrl ibias en sleep vdd vss sq_vtoi
xcore p0 p90 p180 p270 vring kick b0 b1 b2 b3 vss sq_core

* output buffers
xbuf0 p0 clk0 holdf sleep kick vdd vss sq_outbuf
xbuf90 p90 clk90 holdf sleep kick vdd vss sq_outbuf
xbuf180 p180 clk180 holdf sleep kick vdd vss sq_outbuf
xbuf270 p270 clk270 holdf sleep kick vdd vss sq_outbuf

* prescaler on clk0, its input stage copied on the others
* fdiv is held first, so that clk0 still runs until it falls
xdiv clk0 fdiv en sleep kick holdf vdd vss sq_prescaler
xload90 clk90 kick vdd vss sq_preload
xload180 clk180 kick vdd vss sq_preload
xload270 clk270 kick vdd vss sq_preload
.ends
