Susquad sq_outbuf self-bias loop gain

.param vdd=1.2
.include ../spice/sq_outbuf.spice
.include ../spice/sq_preload.spice

* sizes of the loop copy, identical to spice/sq_outbuf.spice
.param cc_side=6.8u rb_len=45u wn1=4u wp1=8u wn2=5u wp2=10u

vdd vdd 0 {vdd}

* buffer as placed, ring node as a 2 kohm source with its 60 fF
vring ring_src 0 dc 0.4 ac 1
rring ring_src ring 2k
cring ring 0 60f
xdut ring out vdd 0 sq_outbuf
cout out 0 25f
xload out vdd 0 sq_preload

* loop copy of sq_outbuf, bias resistor opened for the probe
vring_copy ring_src_copy 0 dc 0.4 ac 1
rring_copy ring_src_copy ring_copy 2k
cring_copy ring_copy 0 60f
xcc_copy bias_copy ring_copy cap_cmim w={cc_side} l={cc_side}
xrb_copy rb_copy bias_copy 0 rppd w=0.5u l={rb_len}
xmn1_copy mid_copy bias_copy 0 0 sg13_lv_nmos w={wn1} l=0.13u ng=4
xmp1_copy mid_copy bias_copy vdd vdd sg13_lv_pmos w={wp1} l=0.13u ng=8
xmn2_copy out_copy mid_copy 0 0 sg13_lv_nmos w={wn2} l=0.13u ng=4
xmp2_copy out_copy mid_copy vdd vdd sg13_lv_pmos w={wp2} l=0.13u ng=8
cwb_copy bias_copy 0 1f
cwm_copy mid_copy 0 1f
cwo_copy out_copy 0 2f
cout_copy out_copy 0 25f
xload_copy out_copy vdd 0 sq_preload

* Tian's injection at the output end of the resistor, exact for any break in a single loop
vprobe mid_copy rb_copy dc 0 ac 0
iprobe 0 mid_copy dc 0 ac 0

.control
* closed copy against the cell, both driven from the ring side
ac dec 40 1e6 1e11
set closed = $curplot
let copy_error_max = vecmax(abs(v(out_copy)/v(out)-1))

alter @vring[acmag]=0
alter @vring_copy[acmag]=0
alter @vprobe[acmag]=1
ac dec 40 1e6 1e11
set voltage = $curplot

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e6 1e11
let vv = {$voltage}.v(mid_copy)
let iv = {$voltage}.i(vprobe)
let vi = v(mid_copy)
let ii = i(vprobe)
let loop = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf

let copy_error = {$closed}.copy_error_max
if copy_error > 0.002
  echo "loop copy differs from sq_outbuf by $&copy_error, no figures printed"
else
  let phase_margin_deg = 180+phase_ugf
  let unity_gain_mhz = ugf/1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
end
.endc

.end
