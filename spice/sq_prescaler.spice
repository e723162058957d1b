.subckt sq_prescaler clk fdiv en sleep kick holdf vdd vss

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
xmp6 q2 s2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives the output gate and its own data input
xmn6a q2 s2b s2z vss sg13_lv_nmos w=0.5u l=0.13u ; as above
xmn6b s2z q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as above

* dynamic nodes forced while kick is high
* clk0 is held low then, so the forces meet no fight. Left alone the nodes leak
* to mid-rail at 105 C
xfq1 q1 kick vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xfq2 q2 kickb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
xsp kickb kick vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum
xsn kickb kick vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum

* output nor, fdiv = not q2 unless held
xmpo1 fo holdf vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; series pair at 1.5x the old inverter's 1u for two synchroniser clock pins and their wire
xmpo2 fdiv q2 fo vdd sg13_lv_pmos w=1.5u l=0.13u
xmno fdiv q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnh fdiv holdf vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnk fdiv kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; low at power-up, before the forces act

* fdiv hold, a flip-flop on fdiv's falling edge, built as in the buffers
* it acts at the start of fdiv's low half, two clock periods ahead of its next
* rise; a latch open while fdiv and clk270 were low let fdiv rise inside its
* own window at fast, where the divider's delay passes half a clock period
xen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xms1 hm fdiv ms vss sg13_lv_nmos w=1u l=0.13u
xms2 ms enb vss vss sg13_lv_nmos w=1u l=0.13u
xmp ms enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmf hm sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ; sets both once the rest has gone to sleep, also when the ring never ran
xmr hm enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmkp hm master mkp vdd sg13_lv_pmos w=0.5u l=0.13u ; keepers, strong enough to resolve a stop that meets an edge within a half period
xmkq mkp sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; sleep cuts the keepers' pull-up, so the sleep force meets no fight and the held state is the only one
xmkn hm master mk vss sg13_lv_nmos w=0.5u l=0.13u
xmks mk enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; enb cuts the keepers' pull-down, so a reset meets no fight
xmin master hm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip master hm vdd vdd sg13_lv_pmos w=1u l=0.13u

xss1 hb q2 ss1 vss sg13_lv_nmos w=1u l=0.13u
xss2 ss1 master ss2 vss sg13_lv_nmos w=1u l=0.13u
xss3 ss2 enb vss vss sg13_lv_nmos w=1u l=0.13u
xsp1 ss1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp2 ss2 enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsf hb sleep vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr hb enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xskp hb holdf skp vdd sg13_lv_pmos w=0.5u l=0.13u
xskq skp sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xskn hb holdf sk vss sg13_lv_nmos w=0.5u l=0.13u
xsks sk enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xhn holdf hb vss vss sg13_lv_nmos w=1u l=0.13u ; holdf is the four buffers' stop
xhp holdf hb vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
cwc clk vss 1f
cwq1 q1 vss 1f
cwq2 q2 vss 1f
cwh holdf vss 4f
cwo fdiv vss 2f

.ends sq_prescaler
