.subckt sq_outbuf in out stop sleep kick vdd vss

* coupling and self-bias
xcc bias in cap_cmim w=6.8u l=6.8u ; 70 fF, 80% of the ring swing on bias; bottom plate on the ring node
xrb rb bias vss rppd w=0.5u l=45u ; 23 kohm, 2 ns with the bias node

* self-bias path opened and bias clamped while asleep
xtn mid wake rb vss sg13_lv_nmos w=1u l=0.13u ; on mid's side, its junctions off the ring node
xtp mid sleep rb vdd sg13_lv_pmos w=2u l=0.13u ; 2x xtn
xbc bias sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ; restart from bias at vss, as from cold
xwn wake sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xwp wake sleep vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum

* start bypass across the rppd, on until run
xby rb runb bias vss sg13_lv_nmos w=0.3u l=0.5u ; long, so bias keeps its swing while the ring starts
xbyp rb run bias vdd sg13_lv_pmos w=1u l=0.5u ; pulls up as hard as xby pulls down

* start sequence
* x rises in a low half of mid once kick has fallen, run at mid's next rise;
* both are refreshed every cycle while running and held by kick otherwise
xmbn midb mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, a small load on mid
xmbp midb mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum
xxp1 xk kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xxp2 x mid xk vdd sg13_lv_pmos w=0.5u l=0.13u
xxn x kick vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp runb x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrn1 runb mid rx vss sg13_lv_nmos w=0.5u l=0.13u ; clocked device on top
xrn2 rx x vss vss sg13_lv_nmos w=0.5u l=0.13u
xrip run runb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum
xrin run runb vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum

* self-biased inverter
xmn1 mid bias vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 4u/8u against 2u/4u cut the worst mismatch sample from 5.9 to 4.3 degrees
xmp1 mid bias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; p/n 2, above the 25 fF balance of 1.8, for duty at slow

* output inverter, held by its pull-up so that the first stage keeps its load on the ring
xmn2 out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ; 1.25x the first stage, for 25 fF and the prescaler
xmp2 out mid head vdd sg13_lv_pmos w=10u l=0.13u ng=8 ; same p/n as the first stage
xhd head hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ; 2x xmp2; 40u slowed the hold at fast
xhl out hold vss vss sg13_lv_nmos w=1u l=0.13u ; holds out low

* hold, a flip-flop clocked by the first stage
* The first latch takes stop while out is high and lets go while mid is low and
* run is high; the second passes either on while mid is high, so the hold sets
* and releases at the start of a low half. kick sets both while the ring is
* held, asleep or not yet up. Clocked devices on top of each stack, inner nodes
* precharged.
xms1 hm out ms vss sg13_lv_nmos w=1u l=0.13u
xms2 ms stop vss vss sg13_lv_nmos w=1u l=0.13u
xmp ms stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xmf hm kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; set while kick is high
xmr1 mr1 stop vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr2 mr2 runb mr1 vdd sg13_lv_pmos w=1u l=0.13u
xmr3 hm mid mr2 vdd sg13_lv_pmos w=1u l=0.13u ; clocked
xmkp hm master mkp vdd sg13_lv_pmos w=0.5u l=0.13u ; keepers resolve a stop met at an edge within a half period
xmkq mkp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets, so the set meets no fight
xmkn hm master mk vss sg13_lv_nmos w=0.5u l=0.13u
xmks mk stop vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut while stop is low
xmin master hm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip master hm vdd vdd sg13_lv_pmos w=1u l=0.13u

xss1 hb mid ss1 vss sg13_lv_nmos w=1.5u l=0.13u
xss2 ss1 master ss2 vss sg13_lv_nmos w=1.5u l=0.13u
xss3 ss2 stop vss vss sg13_lv_nmos w=1.5u l=0.13u
xsp1 ss1 stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xsp2 ss2 stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xsf hb kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; set while kick is high
xsr1 sr1 master vdd vdd sg13_lv_pmos w=2u l=0.13u ; the release must reach the head within a low half at slow
xsr2 hb midb sr1 vdd sg13_lv_pmos w=2u l=0.13u ; clocked, as xsr1
xskp hb hold skp vdd sg13_lv_pmos w=0.5u l=0.13u
xskq skp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets
xskn hb hold sk vss sg13_lv_nmos w=0.5u l=0.13u
xsks sk master vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut once the first latch lets go
xhn hold hb vss vss sg13_lv_nmos w=3u l=0.13u ; turns the 20u head on within a low half at slow
xhp hold hb vdd vdd sg13_lv_pmos w=4u l=0.13u ; trips early on hb's fall, so the hold acts fast at the stop

* estimated wire loads
cwb bias vss 1f
cwm mid vss 1f
cwo out vss 2f

.ends sq_outbuf
