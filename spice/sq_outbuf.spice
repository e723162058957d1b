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
xmbn midb mid vss vss sg13_lv_nmos w=0.6u l=0.13u ; two release stacks
xmbp midb mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xxp1 xk kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xxp2 x mid xk vdd sg13_lv_pmos w=0.5u l=0.13u
xxn x kick vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp runb x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrn1 runb mid rx vss sg13_lv_nmos w=0.5u l=0.13u ; clocked, on top
xrn2 rx x vss vss sg13_lv_nmos w=0.5u l=0.13u
xrip run runb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum
xrin run runb vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum

* self-biased inverter
* Both inverters and the head are written as pairs of fingers, each pair its
* own instance, because the kit draws one gate length for all the fingers of
* an instance, while the drawn block, like the extracted core, has a device
* and a draw for every finger. Written whole, the shared length draw of xmp2
* and xmp1 carried 41% of the buffers' part of the phase variance
xmn1a mid bias vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 4u in all, 2x for mismatch
xmn1b mid bias vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp1a mid bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 8u in all, p/n 2 for duty at slow
xmp1b mid bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp1c mid bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp1d mid bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* output inverter
* held at its pull-up, so that the first stage keeps its load on the ring
xmn2a out mid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; 5u in all, 25 fF and the prescaler
xmn2b out mid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmp2a out mid head vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ; 10u in all, same p/n as the first stage
xmp2b out mid head vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xmp2c out mid head vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xmp2d out mid head vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xhda head hold vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ; 20u in all, 2x xmp2, 40u too slow
xhdb head hold vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhdc head hold vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhdd head hold vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xhl out hold vss vss sg13_lv_nmos w=1u l=0.13u ; holds out low

* first hold flip-flop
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
xskp hb held skp vdd sg13_lv_pmos w=0.5u l=0.13u
xskq skp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets
xskn hb held sk vss sg13_lv_nmos w=0.5u l=0.13u
xsks sk master vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut once the master lets go
xhn held hb vss vss sg13_lv_nmos w=1u l=0.13u ; drives the second flip-flop only
xhp held hb vdd vdd sg13_lv_pmos w=2u l=0.13u

* second hold flip-flop, on the same edge
* The first flip-flop takes stop at any phase and can set or release near its
* window's edge. This one samples its settled output a whole period later, so
* the head is only ever switched from a settled master, early in a low half.
* stop is no longer needed here, since held already carries it
xns1 hm2 out ns vss sg13_lv_nmos w=2u l=0.13u ; 2x the first latch, sets within a high half on the chosen band
xns2 ns held vss vss sg13_lv_nmos w=2u l=0.13u
xnp ns held vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xnf hm2 kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; set by kick
xnr1 nr held vdd vdd sg13_lv_pmos w=3u l=0.13u ; up within a low half
xnr2 hm2 mid nr vdd sg13_lv_pmos w=3u l=0.13u ; clocked
xnkp hm2 master2 nkp vdd sg13_lv_pmos w=0.5u l=0.13u
xnkq nkp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets
xnkn hm2 master2 nk vss sg13_lv_nmos w=0.5u l=0.13u
xnks nk held vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut while the release passes
xnin master2 hm2 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the last latch's stacks
xnip master2 hm2 vdd vdd sg13_lv_pmos w=2u l=0.13u

xts1 hb2 mid ts vss sg13_lv_nmos w=3u l=0.13u ; 2x the first latch, hold within a low half on the chosen band
xts2 ts master2 vss vss sg13_lv_nmos w=3u l=0.13u
xtq ts master2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xtf hb2 kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; set by kick
xtr1 tr master2 vdd vdd sg13_lv_pmos w=3u l=0.13u ; release within a low half
xtr2 hb2 midb tr vdd sg13_lv_pmos w=3u l=0.13u ; as xtr1
xtkp hb2 hold tkp vdd sg13_lv_pmos w=0.5u l=0.13u
xtkq tkp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cut while kick sets
xtkn hb2 hold tk vss sg13_lv_nmos w=0.5u l=0.13u
xtks tk master2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; cut once the master lets go
xhn2 hold hb2 vss vss sg13_lv_nmos w=4u l=0.13u ; head on within a low half
xhp2 hold hb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; head off within a low half

* estimated wire loads
cwb bias vss 1f
cwm mid vss 1f
cwo out vss 2f

.ends sq_outbuf
