Susquad sq_outbuf self-bias loop gain

.param vdd=1.2
.include ../spice/sq_outbuf.spice
.include ../spice/sq_preload.spice

vdd vdd 0 {vdd}

* buffer as placed, ring node as a 2 kohm source with its 60 fF
vring ring_src 0 dc 0.4 ac 1
rring ring_src ring 2k
cring ring 0 60f
xdut ring out 0 0 0 vdd 0 sq_outbuf
cout out 0 25f
xload out 0 vdd 0 sq_preload

* loop copy of sq_outbuf, running, self-bias path opened for the probe
vring_copy ring_src_copy 0 dc 0.4 ac 1
rring_copy ring_src_copy ring_copy 2k
cring_copy ring_copy 0 60f
* every device of sq_outbuf, node for node, with the self-bias switch broken at mid's end
xtn_copy tg_copy wake_copy rb_copy 0 sg13_lv_nmos w=1u l=0.13u
xtp_copy tg_copy 0 rb_copy vdd sg13_lv_pmos w=2u l=0.13u
xcc_copy bias_copy ring_copy cap_cmim w=6.8u l=6.8u
xrb_copy rb_copy bias_copy 0 rppd w=0.5u l=45u
xbc_copy bias_copy 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwn_copy wake_copy 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwp_copy wake_copy 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xby_copy rb_copy runb_copy bias_copy 0 sg13_lv_nmos w=0.3u l=0.5u
xbyp_copy rb_copy run_copy bias_copy vdd sg13_lv_pmos w=1u l=0.5u
xmbn_copy midb_copy mid_copy 0 0 sg13_lv_nmos w=0.6u l=0.13u
xmbp_copy midb_copy mid_copy vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxp1_copy xk_copy 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xxp2_copy x_copy mid_copy xk_copy vdd sg13_lv_pmos w=0.5u l=0.13u
xxn_copy x_copy 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xrp_copy runb_copy x_copy vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrn1_copy runb_copy mid_copy rx_copy 0 sg13_lv_nmos w=0.5u l=0.13u
xrn2_copy rx_copy x_copy 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrip_copy run_copy runb_copy vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrin_copy run_copy runb_copy 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmn1a_copy mid_copy bias_copy 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmn1b_copy mid_copy bias_copy 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmp1a_copy mid_copy bias_copy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp1b_copy mid_copy bias_copy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp1c_copy mid_copy bias_copy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp1d_copy mid_copy bias_copy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn2a_copy out_copy mid_copy 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
xmn2b_copy out_copy mid_copy 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
xmp2a_copy out_copy mid_copy head_copy vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xmp2b_copy out_copy mid_copy head_copy vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xmp2c_copy out_copy mid_copy head_copy vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xmp2d_copy out_copy mid_copy head_copy vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xhda_copy head_copy hold_copy vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhdb_copy head_copy hold_copy vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhdc_copy head_copy hold_copy vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhdd_copy head_copy hold_copy vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhl_copy out_copy hold_copy 0 0 sg13_lv_nmos w=1u l=0.13u
xms1_copy hm_copy out_copy ms_copy 0 sg13_lv_nmos w=1u l=0.13u
xms2_copy ms_copy 0 0 0 sg13_lv_nmos w=1u l=0.13u
xmp_copy ms_copy 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmf_copy hm_copy 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmr1_copy mr1_copy 0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmr2_copy mr2_copy runb_copy mr1_copy vdd sg13_lv_pmos w=2u l=0.13u
xmr3_copy hm_copy mid_copy mr2_copy vdd sg13_lv_pmos w=2u l=0.13u
xmkp_copy hm_copy master_copy mkp_copy vdd sg13_lv_pmos w=0.5u l=0.13u
xmkq_copy mkp_copy 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmkn_copy hm_copy master_copy mk_copy 0 sg13_lv_nmos w=0.5u l=0.13u
xmks_copy mk_copy 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmkm_copy mk_copy mid_copy 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmin_copy master_copy hm_copy 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmip_copy master_copy hm_copy vdd vdd sg13_lv_pmos w=1u l=0.13u
xss1_copy hb_copy mid_copy ss1_copy 0 sg13_lv_nmos w=1.5u l=0.13u
xss2_copy ss1_copy master_copy ss2_copy 0 sg13_lv_nmos w=1.5u l=0.13u
xss3_copy ss2_copy 0 0 0 sg13_lv_nmos w=1.5u l=0.13u
xsp1_copy ss1_copy 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp2_copy ss2_copy 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsf_copy hb_copy 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsr1_copy sr1_copy master_copy vdd vdd sg13_lv_pmos w=2u l=0.13u
xsr2_copy hb_copy midb_copy sr1_copy vdd sg13_lv_pmos w=2u l=0.13u
xskp_copy hb_copy held_copy skp_copy vdd sg13_lv_pmos w=0.5u l=0.13u
xskq_copy skp_copy 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xskn_copy hb_copy held_copy sk_copy 0 sg13_lv_nmos w=0.5u l=0.13u
xsks_copy sk_copy master_copy 0 0 sg13_lv_nmos w=0.5u l=0.13u
xhn_copy held_copy hb_copy 0 0 sg13_lv_nmos w=1u l=0.13u
xhp_copy held_copy hb_copy vdd vdd sg13_lv_pmos w=2u l=0.13u
xns1_copy hm2_copy out_copy ns_copy 0 sg13_lv_nmos w=2u l=0.13u
xns2_copy ns_copy held_copy 0 0 sg13_lv_nmos w=2u l=0.13u
xnp_copy ns_copy held_copy vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnf_copy hm2_copy 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xnr1_copy nr_copy held_copy vdd vdd sg13_lv_pmos w=3u l=0.13u
xnr2_copy hm2_copy mid_copy nr_copy vdd sg13_lv_pmos w=3u l=0.13u
xnkp_copy hm2_copy master2_copy nkp_copy vdd sg13_lv_pmos w=0.5u l=0.13u
xnkq_copy nkp_copy 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnkn_copy hm2_copy master2_copy nk_copy 0 sg13_lv_nmos w=0.5u l=0.13u
xnks_copy nk_copy held_copy 0 0 sg13_lv_nmos w=0.5u l=0.13u
xnin_copy master2_copy hm2_copy 0 0 sg13_lv_nmos w=1u l=0.13u
xnip_copy master2_copy hm2_copy vdd vdd sg13_lv_pmos w=2u l=0.13u
xts1_copy hb2_copy mid_copy ts_copy 0 sg13_lv_nmos w=3u l=0.13u
xts2_copy ts_copy master2_copy 0 0 sg13_lv_nmos w=3u l=0.13u
xtq_copy ts_copy master2_copy vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtf_copy hb2_copy 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xtr1_copy tr_copy master2_copy vdd vdd sg13_lv_pmos w=3u l=0.13u
xtr2_copy hb2_copy midb_copy tr_copy vdd sg13_lv_pmos w=3u l=0.13u
xtkp_copy hb2_copy hold_copy tkp_copy vdd sg13_lv_pmos w=0.5u l=0.13u
xtkq_copy tkp_copy 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtkn_copy hb2_copy hold_copy tk_copy 0 sg13_lv_nmos w=0.5u l=0.13u
xtks_copy tk_copy master2_copy 0 0 sg13_lv_nmos w=0.5u l=0.13u
xhn2_copy hold_copy hb2_copy 0 0 sg13_lv_nmos w=4u l=0.13u
xhp2_copy hold_copy hb2_copy vdd vdd sg13_lv_pmos w=8u l=0.13u
cwb_copy bias_copy 0 1f
cwm_copy mid_copy 0 1f
cwo_copy out_copy 0 2f
cout_copy out_copy 0 25f
xload_copy out_copy 0 vdd 0 sq_preload

* Tian's injection at mid's end of the self-bias switch, exact for any break in a single loop
vprobe mid_copy tg_copy dc 0 ac 0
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
