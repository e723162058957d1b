.subckt sq_outbuf in out stop sleep kick vdd vss

* coupling and self-bias
xcc bias in cap_cmim w=6.8u l=6.8u ; 70 fF, 80% of the swing on bias
xrb rb bias vss rppd w=0.5u l=45u ; 23 kohm

* sleep switches
xtn mid wake rb vss sg13_lv_nmos w=1u l=0.13u ; on mid's side, off the ring node
xtp mid sleep rb vdd sg13_lv_pmos w=2u l=0.13u ; 2x xtn
xbc bias sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ; restart as from cold
xwn wake sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xwp wake sleep vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum

* start bypass
xby rb runb bias vss sg13_lv_nmos w=0.3u l=0.5u ; long and weak, little duty shift
xbyp rb run bias vdd sg13_lv_pmos w=1u l=0.5u ; as strong as xby

* start sequence
* x and runb are dynamic: refreshed every cycle while running, held by kick
* otherwise
xmbn midb mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum load on mid
xmbp midb mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum
xxp1 xk kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xxp2 x mid xk vdd sg13_lv_pmos w=0.5u l=0.13u
xxn x kick vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp runb x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrn1 runb mid rx vss sg13_lv_nmos w=0.5u l=0.13u ; clocked, on top
xrn2 rx x vss vss sg13_lv_nmos w=0.5u l=0.13u
xrip run runb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum
xrin run runb vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum

* self-biased inverter
xmn1 mid bias vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 2x, for mismatch
xmp1 mid bias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; p/n 2, duty at slow

* output inverter
* held at its pull-up, so that the first stage keeps its load on the ring
xmn2 out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ; 25 fF and the prescaler
xmp2 out mid head vdd sg13_lv_pmos w=10u l=0.13u ng=8 ; same p/n as the first stage
xhd head hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ; 2x xmp2, 40u too slow
xhl out hold vss vss sg13_lv_nmos w=1u l=0.13u ; holds out low

* hold flip-flop
* Both latches set and release at the start of a low half, clocked by mid and
* out, and kick sets them. Clocked devices sit on top and inner nodes are
* precharged, because shared charge once set the hold mid-cycle. When en rises
* before sleep, stop falls at any phase, so the first latch keeps its whole
* keeper while mid is high and an hm left near its threshold resolves at once.
xms1 hm out ms vss sg13_lv_nmos w=1u l=0.13u
xms2 ms stop vss vss sg13_lv_nmos w=1u l=0.13u
xmp ms stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xmf hm kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; set by kick
xmr1 mr1 stop vdd vdd sg13_lv_pmos w=2u l=0.13u ; up within a low half
xmr2 mr2 runb mr1 vdd sg13_lv_pmos w=2u l=0.13u
xmr3 hm mid mr2 vdd sg13_lv_pmos w=2u l=0.13u ; clocked
xmkp hm master mkp vdd sg13_lv_pmos w=0.5u l=0.13u ; resolves within a half period
xmkq mkp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets
xmkn hm master mk vss sg13_lv_nmos w=0.5u l=0.13u
xmks mk stop vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut while stop is low
xmkm mk mid vss vss sg13_lv_nmos w=0.5u l=0.13u ; keeper whole while mid is high
xmin master hm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip master hm vdd vdd sg13_lv_pmos w=1u l=0.13u

xss1 hb mid ss1 vss sg13_lv_nmos w=1.5u l=0.13u
xss2 ss1 master ss2 vss sg13_lv_nmos w=1.5u l=0.13u
xss3 ss2 stop vss vss sg13_lv_nmos w=1.5u l=0.13u
xsp1 ss1 stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xsp2 ss2 stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xsf hb kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; set by kick
xsr1 sr1 master vdd vdd sg13_lv_pmos w=2u l=0.13u ; release within a low half at slow
xsr2 hb midb sr1 vdd sg13_lv_pmos w=2u l=0.13u ; as xsr1
xskp hb hold skp vdd sg13_lv_pmos w=0.5u l=0.13u
xskq skp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets
xskn hb hold sk vss sg13_lv_nmos w=0.5u l=0.13u
xsks sk master vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut once the master lets go
xhn hold hb vss vss sg13_lv_nmos w=3u l=0.13u ; head on within a low half
xhp hold hb vdd vdd sg13_lv_pmos w=4u l=0.13u ; trips early, fast hold

* estimated wire loads
cwb bias vss 1f
cwm mid vss 1f
cwo out vss 2f

.ends sq_outbuf
