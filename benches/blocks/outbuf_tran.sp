sq_outbuf duty, swing and current at 2.0 GHz

.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param freq=2e9 edge=30p
.include ../../spice/sq_outbuf.spice
.include ../../spice/sq_preload.spice

vdd vdd 0 {vdd}

* ring-like inputs of 0.8 V and 0.6 V, about 50 ps edges after the 1 kohm and 20 fF source
vsrc_hi src_hi 0 pulse(0 0.8 0.2n {edge} {edge} {0.5/freq-edge} {1/freq})
rsrc_hi src_hi ring_hi 1k
cring_hi ring_hi 0 20f
vsrc_lo src_lo 0 pulse(0 0.6 0.2n {edge} {edge} {0.5/freq-edge} {1/freq})
rsrc_lo src_lo ring_lo 1k
cring_lo ring_lo 0 20f

* each buffer on its own supply for its current
vdd_hi vdd_hi 0 {vdd}
xbuf_hi ring_hi out_hi 0 0 0 vdd_hi 0 sq_outbuf
cout_hi out_hi 0 25f
xload_hi out_hi 0 vdd 0 sq_preload
vdd_lo vdd_lo 0 {vdd}
xbuf_lo ring_lo out_lo 0 0 0 vdd_lo 0 sq_outbuf
cout_lo out_lo 0 25f
xload_lo out_lo 0 vdd 0 sq_preload

.control
tran 1p 10n
let half = v(vdd)[0]/2
let start = 6n
let periods = 8

foreach side hi lo
  meas tran first when v(out_$side)=$&half rise=1 td=$&start
  meas tran last when v(out_$side)=$&half rise=$&periods td=$&start
  let high = 0
  let k = 1
  while k < periods
    meas tran rising when v(out_$side)=$&half rise=$&k td=$&start
    meas tran falling when v(out_$side)=$&half fall=1 td=$&rising
    let high = high + falling - rising
    let k = k + 1
  end
  meas tran top max v(out_$side) from=$&first to=$&last
  meas tran bottom min v(out_$side) from=$&first to=$&last
  meas tran supply avg i(vdd_$side) from=$&first to=$&last
  let duty = 100*high/(last-first)
  let current = -1e6*supply
  let swing = top-bottom
  echo "duty_{$side}_pct = $&duty"
  echo "swing_{$side}_v = $&swing"
  echo "high_{$side}_v = $&top"
  echo "low_{$side}_v = $&bottom"
  echo "supply_{$side}_ua = $&current"
end
.endc

.end
