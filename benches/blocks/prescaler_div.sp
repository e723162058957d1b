sq_prescaler division from an all-zero start

.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param flow=1.5e9 fmid=2e9 fhigh=3.6e9 edge=30p swing=0.8
.include ../../spice/sq_outbuf.spice
.include ../../spice/sq_prescaler.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* three chains at 1.5 GHz, 2.0 GHz and the corner's highest input
* ring-like source of the given swing, sq_outbuf with its 25 fF, prescaler on its own supply, two synchroniser flops on fdiv
vsrc_lo src_lo 0 pulse(0 {swing} 0.2n {edge} {edge} {0.5/flow-edge} {1/flow})
rsrc_lo src_lo ring_lo 1k
cring_lo ring_lo 0 20f
xbuf_lo ring_lo clk_lo 0 0 0 vdd 0 sq_outbuf
cclk_lo clk_lo 0 25f
vdd_lo vdd_lo 0 {vdd}
xdiv_lo clk_lo fdiv_lo vdd_lo 0 0 holdf_div_lo vdd_lo 0 sq_prescaler
xsync_lo_a qa_lo qna_lo fdiv_lo 0 vdd vdd 0 sg13g2_dfrbp_1
xsync_lo_b qb_lo qnb_lo fdiv_lo 0 vdd vdd 0 sg13g2_dfrbp_1
cwire_lo fdiv_lo 0 3f

vsrc_mid src_mid 0 pulse(0 {swing} 0.2n {edge} {edge} {0.5/fmid-edge} {1/fmid})
rsrc_mid src_mid ring_mid 1k
cring_mid ring_mid 0 20f
xbuf_mid ring_mid clk_mid 0 0 0 vdd 0 sq_outbuf
cclk_mid clk_mid 0 25f
vdd_mid vdd_mid 0 {vdd}
xdiv_mid clk_mid fdiv_mid vdd_mid 0 0 holdf_div_mid vdd_mid 0 sq_prescaler
xsync_mid_a qa_mid qna_mid fdiv_mid 0 vdd vdd 0 sg13g2_dfrbp_1
xsync_mid_b qb_mid qnb_mid fdiv_mid 0 vdd vdd 0 sg13g2_dfrbp_1
cwire_mid fdiv_mid 0 3f

vsrc_hi src_hi 0 pulse(0 {swing} 0.2n {edge} {edge} {0.5/fhigh-edge} {1/fhigh})
rsrc_hi src_hi ring_hi 1k
cring_hi ring_hi 0 20f
xbuf_hi ring_hi clk_hi 0 0 0 vdd 0 sq_outbuf
cclk_hi clk_hi 0 25f
vdd_hi vdd_hi 0 {vdd}
xdiv_hi clk_hi fdiv_hi vdd_hi 0 0 holdf_div_hi vdd_hi 0 sq_prescaler
xsync_hi_a qa_hi qna_hi fdiv_hi 0 vdd vdd 0 sg13g2_dfrbp_1
xsync_hi_b qb_hi qnb_hi fdiv_hi 0 vdd vdd 0 sg13g2_dfrbp_1
cwire_hi fdiv_hi 0 3f

* uic starts every node not held by a source at 0 V, buffers and dividers alike
.control
tran 2p 26n uic
let half = v(vdd)[0]/2
let start = 6n
let edges = 7
let clock_edges = 4*(edges-1)+1

foreach side lo mid hi
  meas tran first when v(fdiv_$side)=$&half rise=1 td=$&start
  meas tran last when v(fdiv_$side)=$&half rise=$&edges td=$&start
  meas tran clocks_first when v(clk_$side)=$&half rise=1 td=$&start
  meas tran clocks_last when v(clk_$side)=$&half rise=$&clock_edges td=$&start
  meas tran top max v(fdiv_$side) from=$&first to=$&last
  meas tran bottom min v(fdiv_$side) from=$&first to=$&last
  meas tran supply avg i(vdd_$side) from=$&first to=$&last
  let ratio = (last-first)/(edges-1)/((clocks_last-clocks_first)/(clock_edges-1))
  let current = -1e6*supply
  echo "ratio_{$side} = $&ratio"
  echo "fdiv_high_{$side}_v = $&top"
  echo "fdiv_low_{$side}_v = $&bottom"
  echo "supply_{$side}_ua = $&current"
end
.endc

.end
