.subckt sq_outbuf in out vdd vss

* coupling and self-bias
xcc bias in cap_cmim w=6.8u l=6.8u ; 70 fF, about 4x the bias node, so 80% of the ring swing reaches it; bottom plate on the driven ring node
xrb mid bias vss rppd w=0.5u l=45u ; 23 kohm, each further kohm puts 0.09 fF on both bias and mid

* self-biased inverter
* the self-bias centres the input on this stage's average output, not on its
* trip point, so its threshold mismatch turns into time through the input slope.
* 4u/8u cuts that error against 2u/4u (worst of 30 samples 4.3 against 5.9 degrees)
xmn1 mid bias vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xmp1 mid bias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; p/n 2, above the 25 fF balance of 1.8 (sizing/tables/inv_balance.csv) to hold duty at slow

* output inverter, same p/n as the first stage so that its threshold tracks the bias point
xmn2 out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ; 1.25x the first stage, for sharp edges into 25 fF and the prescaler
xmp2 out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8

* estimated wire loads
cwb bias vss 1f
cwm mid vss 1f
cwo out vss 2f

.ends sq_outbuf
