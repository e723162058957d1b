sq_preload against the sq_prescaler load

.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param freq=2e9 edge=30p
.include ../../spice/sq_outbuf.spice
.include ../../spice/sq_prescaler.spice
.include ../../spice/sq_preload.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* one ring-like source, two identical input networks
vsrc src 0 pulse(0 0.8 0.2n {edge} {edge} {0.5/freq-edge} {1/freq})
rsrc_div src ring_div 1k
cring_div ring_div 0 20f
rsrc_dummy src ring_dummy 1k
cring_dummy ring_dummy 0 20f

* clk0 with the prescaler, as in the core
xbuf_div ring_div clk_div 0 0 0 vdd 0 sq_outbuf
cclk_div clk_div 0 25f
xdiv clk_div fdiv vdd 0 0 holdf_div vdd 0 sq_prescaler
xsync_a qa qna fdiv 0 vdd vdd 0 sg13g2_dfrbp_1
xsync_b qb qnb fdiv 0 vdd vdd 0 sg13g2_dfrbp_1
cwire fdiv 0 3f

* clk90 to clk270 with the dummy
xbuf_dummy ring_dummy clk_dummy 0 0 0 vdd 0 sq_outbuf
cclk_dummy clk_dummy 0 25f
vdd_dummy vdd_dummy 0 {vdd}
xload clk_dummy 0 vdd_dummy 0 sq_preload

.control
tran 1p 10n
let half = v(vdd)[0]/2
let start = 6n
let skew_rise = 0
let skew_fall = 0
let k = 1
while k <= 8
  meas tran rise_div when v(clk_div)=$&half rise=$&k td=$&start
  meas tran rise_dummy when v(clk_dummy)=$&half rise=$&k td=$&start
  meas tran fall_div when v(clk_div)=$&half fall=$&k td=$&start
  meas tran fall_dummy when v(clk_dummy)=$&half fall=$&k td=$&start
  let skew_rise = skew_rise + (rise_dummy-rise_div)/8
  let skew_fall = skew_fall + (fall_dummy-fall_div)/8
  let k = k + 1
end
let skew_rise_ps = 1e12*skew_rise
let skew_fall_ps = 1e12*skew_fall
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
meas tran supply avg i(vdd_dummy) from=6n to=10n
let supply_dummy_ua = -1e6*supply
echo "supply_dummy_ua = $&supply_dummy_ua"
.endc

.end
