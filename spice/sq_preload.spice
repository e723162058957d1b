.subckt sq_preload clk kick vdd vss

* copy of the prescaler's first divide-by-2, same sizes and names
* The whole stage is copied and left dividing, so that the four clocked devices see the same source and drain waveforms as in sq_prescaler. Tying them to the rails left clk about 1 ps late at ss.
xmp1a s1x q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; copy
xmp1b s1a clk s1x vdd sg13_lv_pmos w=1u l=0.13u ; copy, clocked
xmn1a s1a q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; copy
xmp2 s1b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; copy, clocked
xmn2a s1b s1a s1y vss sg13_lv_nmos w=0.8u l=0.13u ; copy
xmn2b s1y clk vss vss sg13_lv_nmos w=0.8u l=0.13u ; copy, clocked
xmp3 q1 s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; copy
xmn3a q1 s1b s1z vss sg13_lv_nmos w=1.2u l=0.13u ; copy
xmn3b s1z clk vss vss sg13_lv_nmos w=1.2u l=0.13u ; copy, clocked
xfq1 q1 kick vss vss sg13_lv_nmos w=0.3u l=0.13u ; copy, q1 low while kick is high

* second-stage gates on q1, tied to the rails
xmp4b vdd q1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; as xmp4b
xmp5 vdd q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xmp5
xmn5b vss q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ; as xmn5b
xmn6b vss q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as xmn6b

* estimated wire loads, as in the prescaler
cwc clk vss 1f
cwq1 q1 vss 1f

.ends sq_preload
