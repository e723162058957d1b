.subckt sq_prescaler clk fdiv vdd vss

* first divide-by-2, clocked by clk
xmp1a s1x q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; series pmos pair must pull s1a high within half a 3.6 GHz period
xmp1b s1a clk s1x vdd sg13_lv_pmos w=1u l=0.13u ; clocked, as above
xmn1a s1a q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; single nmos against the two-high pmos stack
xmp2 s1b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; precharge of s1b only, kept small as it loads clk
xmn2a s1b s1a s1y vss sg13_lv_nmos w=0.8u l=0.13u ; two-high stack discharges s1b within the clock-high half at ss 2.7 GHz
xmn2b s1y clk vss vss sg13_lv_nmos w=0.8u l=0.13u ; clocked foot, as above
xmp3 q1 s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; q1 drives the second stage's clock, 0.6 to 0.8 um left q1 hanging near 0.3 V at ss 2.7 GHz
xmn3a q1 s1b s1z vss sg13_lv_nmos w=1.2u l=0.13u ; as above
xmn3b s1z clk vss vss sg13_lv_nmos w=1.2u l=0.13u ; clocked foot, as above

* second divide-by-2, clocked by q1 at half the rate
xmp4a s2x q2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; half rate, near minimum to keep the load on q1 small
xmp4b s2a q1 s2x vdd sg13_lv_pmos w=0.4u l=0.13u ; as above
xmn4a s2a q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as above
xmp5 s2b q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as above
xmn5a s2b s2a s2y vss sg13_lv_nmos w=0.4u l=0.13u ; as above
xmn5b s2y q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ; as above
xmp6 q2 s2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives the output inverter and its own data input
xmn6a q2 s2b s2z vss sg13_lv_nmos w=0.5u l=0.13u ; as above
xmn6b s2z q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as above

* output inverter, makes fdiv static and full rail
xmpo fdiv q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; two synchroniser clock pins and their wire
xmno fdiv q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; p/n 2, as in the buffer

* estimated wire loads
cwc clk vss 1f
cwq1 q1 vss 1f
cwq2 q2 vss 1f
cwo fdiv vss 2f

.ends sq_prescaler
