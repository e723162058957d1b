.subckt sq_outbuf in out vdd vss

* coupling and self-bias
xcc bias in cap_cmim w=5.5u l=5.5u ; 46 fF, 3.8x the 12 fF left on bias, so 79% of the ring swing reaches bias, bottom plate on the driven ring node
xrb mid bias vss rppd w=0.5u l=45u ; 23 kohm, each further kohm puts 0.09 fF on both bias and mid, which cost more swing in the sizing sweep than the lighter load on mid gave back

* self-biased inverter
xmn1 mid bias vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; smallest width that swings mid near rail at ss 2.7 GHz, idles near 23 uA/um at the 0.62 V bias (nmos_typ.csv)
xmp1 mid bias vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; p/n 2, above the 25 fF balance of 1.8 (inv_balance.csv) to hold duty at the slow corner, 1 um fingers to cut drain capacitance

* output inverter, same p/n as the first stage so that its threshold tracks the bias point
xmn2 out mid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; about 30 ps into 30 fF at 1.2 V (scaled from inv_delay.csv), full rail at ss 2.7 GHz
xmp2 out mid vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 ; p/n 2 as above

* estimated wire loads
cwb bias vss 1f
cwm mid vss 1f
cwo out vss 2f

.ends sq_outbuf
