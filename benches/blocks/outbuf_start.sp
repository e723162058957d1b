sq_outbuf bias settling from cold

.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param freq=2e9 edge=30p
.include ../../spice/sq_outbuf.spice
.include ../../spice/sq_preload.spice

vdd vdd 0 {vdd}

* quiet ring node held at vss
vsrc_quiet src_quiet 0 0
rsrc_quiet src_quiet ring_quiet 1k
cring_quiet ring_quiet 0 20f
vdd_quiet vdd_quiet 0 {vdd}
xbuf_quiet ring_quiet out_quiet 0 0 0 vdd_quiet 0 sq_outbuf
cout_quiet out_quiet 0 25f
xload_quiet out_quiet 0 vdd 0 sq_preload

* ring node swinging 0.8 V from 0.2 ns
vsrc_run src_run 0 pulse(0 0.8 0.2n {edge} {edge} {0.5/freq-edge} {1/freq})
rsrc_run src_run ring_run 1k
cring_run ring_run 0 20f
xbuf_run ring_run out_run 0 0 0 vdd 0 sq_outbuf
cout_run out_run 0 25f
xload_run out_run 0 vdd 0 sq_preload

* every node at vss with the supply already on
.ic v(ring_quiet)=0 v(xbuf_quiet.bias)=0 v(xbuf_quiet.mid)=0 v(out_quiet)=0
.ic v(ring_run)=0 v(xbuf_run.bias)=0 v(xbuf_run.mid)=0 v(out_run)=0

.control
tran 1p 8n uic
let half = v(vdd)[0]/2
let full = v(vdd)[0]

* quiet: last time the bias node is more than 10 mV from its final value
let bias = v(xbuf_quiet.bias)
let bias_end = bias[length(bias)-1]
let bias_error = abs(bias-bias_end)
meas tran quiet_time when bias_error=0.01 cross=last
let settle_quiet_ns = 1e9*quiet_time
echo "settle_quiet_ns = $&settle_quiet_ns"
echo "bias_quiet_v = $&bias_end"
meas tran idle avg i(vdd_quiet) from=7n to=8n
let idle_ua = -1e6*idle
echo "idle_ua = $&idle_ua"

* running: end of the last cycle whose duty is off by more than 2% or whose swing is under 90%
let settle = 0
let k = 1
while k < 15
  meas tran rising when v(out_run)=$&half rise=$&k
  let next = k + 1
  meas tran following when v(out_run)=$&half rise=$&next
  meas tran falling when v(out_run)=$&half fall=1 td=$&rising
  meas tran top max v(out_run) from=$&rising to=$&following
  meas tran bottom min v(out_run) from=$&rising to=$&following
  let duty = 100*(falling-rising)/(following-rising)
  if abs(duty-50) > 2 or top-bottom < 0.9*full
    let settle = following
  end
  let k = k + 1
end
let settle_run_ns = 1e9*settle
echo "settle_run_ns = $&settle_run_ns"
.endc

.end
