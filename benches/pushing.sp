susquad supply pushing: the chosen band at vctrl 0.7 V, at vdd and 50 mV either side
.include ../spice/susquad.spice
.param vdd=1.2
.csparam vddv={vdd}

* three supplies, each with its own bias and en
vlow vdd_l 0 {vdd-0.05}
vmid vdd_m 0 {vdd}
vhigh vdd_h 0 {vdd+0.05}
ibl vdd_l ibias_l 20u
ibm vdd_m ibias_m 20u
ibh vdd_h ibias_h 20u
rel vdd_l en_l 50
rem vdd_m en_m 50
reh vdd_h en_h 50

* vctrl 0.7 V through 50 ohm
vctrl vctrl_src 0 0.7
rctrl vctrl_src vctrl 50

* band bits through the kit buffers, each copy's from its own supply
vb3 b3_src 0 0
vb2 b2_src 0 0
vb1 b1_src 0 0
vb0 b0_src 0 0
xdl3 b3_l b3_src vdd_l 0 sg13g2_buf_1
xdl2 b2_l b2_src vdd_l 0 sg13g2_buf_1
xdl1 b1_l b1_src vdd_l 0 sg13g2_buf_1
xdl0 b0_l b0_src vdd_l 0 sg13g2_buf_1
xdm3 b3_m b3_src vdd_m 0 sg13g2_buf_1
xdm2 b2_m b2_src vdd_m 0 sg13g2_buf_1
xdm1 b1_m b1_src vdd_m 0 sg13g2_buf_1
xdm0 b0_m b0_src vdd_m 0 sg13g2_buf_1
xdh3 b3_h b3_src vdd_h 0 sg13g2_buf_1
xdh2 b2_h b2_src vdd_h 0 sg13g2_buf_1
xdh1 b1_h b1_src vdd_h 0 sg13g2_buf_1
xdh0 b0_h b0_src vdd_h 0 sg13g2_buf_1

* three copies, running from the operating point with the ring seeded by .ic
xlow l0 l90 l180 l270 lfdiv vctrl ibias_l en_l b0_l b1_l b2_l b3_l vdd_l 0 susquad
xmid m0 m90 m180 m270 mfdiv vctrl ibias_m en_m b0_m b1_m b2_m b3_m vdd_m 0 susquad
xhigh h0 h90 h180 h270 hfdiv vctrl ibias_h en_h b0_h b1_h b2_h b3_h vdd_h 0 susquad
.ic v(xlow.p0)=0.8 v(xlow.p90)=0 v(xlow.p180)=0 v(xlow.p270)=0.8
.ic v(xmid.p0)=0.8 v(xmid.p90)=0 v(xmid.p180)=0 v(xmid.p270)=0.8
.ic v(xhigh.p0)=0.8 v(xhigh.p90)=0 v(xhigh.p180)=0 v(xhigh.p270)=0.8

* 25 fF loads
cl0 l0 0 25f
cl90 l90 0 25f
cl180 l180 0 25f
cl270 l270 0 25f
cm0 m0 0 25f
cm90 m90 0 25f
cm180 m180 0 25f
cm270 m270 0 25f
ch0 h0 0 25f
ch90 h90 0 25f
ch180 h180 0 25f
ch270 h270 0 25f

* a fourth V-to-I at vdd with its rail forced, for its output conductance
ibt vdd_m ibias_t 20u
vrail rail_t 0 0.9
xvt rail_t kick_t vctrl ibias_t vdd_m sleep_t vdd_m 0 sq_vtoi
ckt kick_t 0 3f
cst sleep_t 0 30f

.control
set num_threads=1
option numdgt=12
save v(l0) v(m0) v(h0) v(xmid.vring)
let half = vddv/2

* band search on the middle copy, a trial band every 5 ns of one transient
* Each trial band is switched in at a pause and timed from 1.5 ns later. The pushing
* is read in the last trial that kept its bit, which ran the chosen band, or in a
* fifth trial for band 0.
setplot const
let band = 0
let kept = 0
let weight = 8
let trial = 8
let settled = 2e-9
let trial_end = 6e-9
let done = 1
alter vb3 dc = $&vddv
stop when time > $&trial_end
tran 5p 26n
set ringplot = $curplot
repeat 5
  setplot $ringplot
  meas tran low_first when v(l0)=$&half rise=1 td=$&settled
  meas tran low_last when v(l0)=$&half rise=5 td=$&settled
  meas tran mid_first when v(m0)=$&half rise=1 td=$&settled
  meas tran mid_last when v(m0)=$&half rise=5 td=$&settled
  meas tran high_first when v(h0)=$&half rise=1 td=$&settled
  meas tran high_last when v(h0)=$&half rise=5 td=$&settled
  meas tran rail_mean avg v(xmid.vring) from=$&settled to=$&trial_end
  setplot const
  let trial_mid = 4/({$ringplot}.mid_last - {$ringplot}.mid_first)
  echo "# band $&trial at 0.7 V: $&trial_mid Hz"
  if trial_mid >= 2e9 or trial = 0
    let band = trial
    let kept = 1
    let f_low = 4/({$ringplot}.low_last - {$ringplot}.low_first)
    let f_mid = trial_mid
    let f_high = 4/({$ringplot}.high_last - {$ringplot}.high_first)
    let rail = {$ringplot}.rail_mean
  end
  let weight = weight/2
  let done = done + 1
  if done < 5 or kept = 0
    if done < 5
      let trial = band + weight
    else
      let trial = 0
    end
    let level3 = vddv*floor(trial/8)
    let level2 = vddv*(floor(trial/4) - 2*floor(trial/8))
    let level1 = vddv*(floor(trial/2) - 2*floor(trial/4))
    let level0 = vddv*(trial - 2*floor(trial/2))
    alter vb3 dc = $&level3
    alter vb2 dc = $&level2
    alter vb1 dc = $&level1
    alter vb0 dc = $&level0
    let settled = trial_end + 1.5e-9
    let trial_end = trial_end + 5e-9
    delete all
    stop when time > $&trial_end
    resume
  else
    break
  end
end

setplot const
let pushing = 100*(f_high - f_low)/(0.1*f_mid)
let pushing_mhz = (f_high - f_low)/0.1/1e6
let pushing_down = 100*(f_mid - f_low)/(0.05*f_mid)
let pushing_up = 100*(f_high - f_mid)/(0.05*f_mid)

* output conductance at the middle copy's mean rail, 10 mV either side
delete all
let rail_down = rail - 0.01
let rail_up = rail + 0.01
alter vrail dc = $&rail_down
op
set downplot = $curplot
alter vrail dc = $&rail_up
op
set upplot = $curplot
setplot const
let i_down = {$downplot}.vrail#branch
let i_up = {$upplot}.vrail#branch
let gout_ms = 1e3*(i_down - i_up)/0.02
let flow_ma = 1e3*(i_down + i_up)/2

let ghz_low = f_low/1e9
let ghz_mid = f_mid/1e9
let ghz_high = f_high/1e9
echo "band = $&band"
echo "freq_low_ghz = $&ghz_low"
echo "freq_ghz = $&ghz_mid"
echo "freq_high_ghz = $&ghz_high"
echo "pushing_pct_v = $&pushing"
echo "pushing_mhz_v = $&pushing_mhz"
echo "pushing_down_pct_v = $&pushing_down"
echo "pushing_up_pct_v = $&pushing_up"
echo "rail_v = $&rail"
echo "vtoi_ma = $&flow_ma"
echo "vtoi_gout_ms = $&gout_ms"
.endc
.end
