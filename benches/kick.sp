susquad kick: vring's margin to kick's threshold on band 15, through a vctrl step from 0.9 to 0.5 V
.include ../spice/susquad.spice
.param vdd=1.2
.csparam vddv={vdd}

* supplies and bias
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
ib vdd ibias 20u

* en high from the start, ring seeded by .ic as in the bands bench
ven en_src 0 {vdd}
ren en_src en 50
.ic v(xip.p0)=0.8 v(xip.p90)=0 v(xip.p180)=0 v(xip.p270)=0.8

* vctrl at 0.9 V, stepped to 0.5 V in 1 ns at 8 ns, the lowest rail in use
vctrl vctrl_src 0 pwl(0 0.9 8n 0.9 9n 0.5)
rctrl vctrl_src vctrl 50

* band 1111 from dc through the kit buffers, the slowest band
vb b_src 0 {vdd}
xdrv3 b3 b_src vdig 0 sg13g2_buf_1
xdrv2 b2 b_src vdig 0 sg13g2_buf_1
xdrv1 b1 b_src vdig 0 sg13g2_buf_1
xdrv0 b0 b_src vdig 0 sg13g2_buf_1

xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f

* a second V-to-I, awake, with its rail forced, for kick's threshold
ibt vdd ibias_t 20u
vct vctrl_t 0 0.5
vrail rail_t 0 0
xvt rail_t kick_t vctrl_t ibias_t en sleep_t vdd 0 sq_vtoi

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 24n
set ringplot = $curplot
* after the start has settled, and through the step and its undershoot
meas tran vring_min min v(xip.vring) from=5n to=24n
meas tran kick_max max v(xip.kick) from=5n to=24n
dc vrail 0 1 2m
let half = vddv/2
meas dc kick_threshold when v(kick_t)=$&half fall=1
let ring_low = {$ringplot}.vring_min
let kick_peak = {$ringplot}.kick_max
let margin = ring_low - kick_threshold
echo "vring_min_v = $&ring_low"
echo "kick_max_v = $&kick_peak"
echo "kick_threshold_v = $&kick_threshold"
echo "margin_v = $&margin"
.endc
.end
