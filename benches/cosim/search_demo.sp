band_search in d_cosim with a behavioural ring

.param vdd=1.2
.param fring_max=3.0
.param band_step=0.09

vsupply vdd 0 {vdd}
vclk clk_ref 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* en ahead of rst_n, then rst_n 300 ns ahead of en
ven en 0 pwl(0 0 100p {vdd} 300n {vdd} 300.1n 0 625n 0 625.1n {vdd})
vrst rst_n 0 pwl(0 0 25n 0 25.1n {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd})

* ring stand-in
bband band_number 0 v = 8*(v(band3) > {vdd/2}) + 4*(v(band2) > {vdd/2}) + 2*(v(band1) > {vdd/2}) + (v(band0) > {vdd/2})
bring fring 0 v = {fring_max}/(1 + {band_step}*v(band_number))
bnext fring_next 0 v = {fring_max}/(1 + {band_step}*(v(band_number) + 1))
aring fring ring_d ring
aprescale1 en_d ring_d null null half_d null toggle
aprescale2 en_d half_d null null quarter_d null toggle
afdiv [quarter_d] [fdiv] to_analog
cfdiv fdiv 0 5f

* search logic, never forced
vforce band_force 0 0
vband band_in 0 0
ain [clk_ref rst_n en fdiv band_force band_in band_in band_in band_in] [clk_ref_d rst_n_d en_d fdiv_d force_d in3_d in2_d in1_d in0_d] to_digital
asearch [clk_ref_d rst_n_d en_d fdiv_d force_d in3_d in2_d in1_d in0_d] [band3_d band2_d band1_d band0_d done_d] search
aout [band3_d band2_d band1_d band0_d done_d] [band3 band2 band1 band0 done] to_analog

* ngspice lowercases model cards, so the .vvp path stays relative and the run
* changes to the project root before the transient
.model search d_cosim simulation="ivlng" delay=10p sim_args=["build/rtl/band_search.vvp"]

.model ring d_osc cntl_array=[0 1 4] freq_array=[1e9 1e9 4e9] rise_delay=10p fall_delay=10p
.model toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

btime time_ns 0 v = time*1e9

.control
set num_threads=1
cd $ROOT
tran 20p 900n
let mid = v(vdd)[0]/2

* en high at 0, rst_n released at 25 ns
meas tran band find v(band_number) at=290n
meas tran done_ns find v(time_ns) when v(done)=$&mid rise=1
meas tran fring_ghz find v(fring) at=290n
meas tran fring_next_ghz find v(fring_next) at=290n

* rst_n released at 325 ns, en at 625 ns
meas tran band_en_late find v(band_number) at=890n
meas tran done_en_late_ns find v(time_ns) when v(done)=$&mid rise=2
.endc

.end
