susquad stop with the band from band_search, forced to 1111 and held through the stop
.include ../spice/susquad.spice
.param vdd=1.2

* en falls 6 ns after band 1111 is applied; the record ends once the band has gone back to 1000
.param tfall=26.5n tend=41.5n
.csparam tend={tend}

* supplies and bias
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
ib vdd ibias 20u

* en high from 0 and low at tfall, rst_n released at 0.3 ns, through 50 ohm with 100 ps edges
ven en_src 0 pwl(0 0 100p {vdd} {tfall} {vdd} {tfall+100p} 0)
ren en_src en 50
vrst rst_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
rrst rst_src rst_n 50

* 100 MHz reference through 50 ohm, rising at 0.4 ns and every 10 ns after
vref ref_src 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rref ref_src clk_ref 50
cref clk_ref 0 20f

* vctrl 0.7 V
vctrl vctrl_src 0 0.7
rctrl vctrl_src vctrl 50

* the IP with 25 fF on each phase and two synchroniser clock pins on fdiv
xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f
clf fdiv 0 3f

* band search in Icarus, forced to band_in 1111 from the start, so band 1111 is
* applied at the third reference edge and band_search alone returns it to 1000
vforce band_force 0 {vdd}
vband band_in 0 {vdd}
aref [clk_ref rst_n en fdiv band_force band_in band_in band_in band_in] [clk_ref_d rst_n_d en_d fdiv_d force_d in3_d in2_d in1_d in0_d] to_digital
asearch [clk_ref_d rst_n_d en_d fdiv_d force_d in3_d in2_d in1_d in0_d] [s3_d s2_d s1_d s0_d done_d] search
aout [s3_d s2_d s1_d s0_d done_d] [s3 s2 s1 s0 done] to_analog
.model search d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/band_search.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* band bits through the output cells of the logic
xdrv3 b3 s3 vdig 0 sg13g2_buf_1
xdrv2 b2 s2 vdig 0 sg13g2_buf_1
xdrv1 b1 s1 vdig 0 sg13g2_buf_1
xdrv0 b0 s0 vdig 0 sg13g2_buf_1

.control
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE device; xtrtol keeps
* the truncation error test of every other bench
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p $&tend
wrdata stop_band.txt v(clk0) v(clk90) v(clk180) v(clk270) v(fdiv) v(b3) v(b2) v(b1) v(b0) v(xip.sleep)
.endc
.end
