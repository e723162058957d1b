.subckt sq_outbuf in out stop sleep kick vdd vss

* coupling and self-bias
xcc bias in cap_cmim w=6.8u l=6.8u ; 70 fF, about 4x the bias node, so 80% of the ring swing reaches it; bottom plate on the driven ring node
xrb rb bias vss rppd w=0.5u l=45u ; 23 kohm, each further kohm puts 0.09 fF on both bias and mid

* self-bias switch and bias clamp, open and on while asleep
* a clamp alone would pass vdd / 23 kohm through the rppd, so the path is opened
* as well; the switch sits on the mid side, where its junctions stay off the
* ring node
xtn mid wake rb vss sg13_lv_nmos w=1u l=0.13u
xtp mid sleep rb vdd sg13_lv_pmos w=2u l=0.13u
xbc bias sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ; restart begins from bias at vss, as from cold
xwn wake sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
xwp wake sleep vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rppd bypass while the ring is held by kick
* from vss the bias needs about 2 ns through the rppd, so the first stage is
* shorted onto its trip point until the ring is released
xby rb kick bias vss sg13_lv_nmos w=0.5u l=0.13u

* self-biased inverter
* the self-bias centres the input on this stage's average output, not on its
* trip point, so its threshold mismatch turns into time through the input slope.
* 4u/8u cuts that error against 2u/4u (worst of 30 samples 4.3 against 5.9 degrees)
xmn1 mid bias vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xmp1 mid bias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; p/n 2, above the 25 fF balance of 1.8 (sizing/tables/inv_balance.csv) to hold duty at slow

* output inverter, same p/n as the first stage so that its threshold tracks the bias point
* the hold acts here, so that the first stage keeps its load on the ring node
* until sleep; gating the first stage changed the held buffers' load and cut
* the last pulse of the last buffer held to 41 to 43%
xmn2 out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ; 1.25x the first stage, for sharp edges into 25 fF and the prescaler
xmp2 out mid head vdd sg13_lv_pmos w=10u l=0.13u ng=8
xhd head hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ; twice xmp2; 40u gave back 1.8% of duty at slow but slowed the hold so that the last pulse held at fast fell to 39%
xhl out hold vss vss sg13_lv_nmos w=1u l=0.13u

* hold, a flip-flop on this output's falling edge
* the first latch takes stop while the output is high, the second passes it on
* while the output is low, so the hold acts at the start of a low half and has
* the rest of it to settle; one latch open while low left runts when stop came
* late in the low half. The clocked gate sits on top of each stack and the
* inner nodes are precharged while running, because charge shared from a stack
* node set the hold in the middle of a high half at fast
xms1 hm out ms vss sg13_lv_nmos w=1u l=0.13u
xms2 ms stop vss vss sg13_lv_nmos w=1u l=0.13u
xmp ms stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmf hm sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ; sets both once the rest has gone to sleep, also when the ring never ran
xmr hm stop vdd vdd sg13_lv_pmos w=1u l=0.13u
xmkp hm master mkp vdd sg13_lv_pmos w=0.5u l=0.13u ; keepers, strong enough to resolve a stop that meets an edge within a half period
xmkq mkp sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; sleep cuts the keepers' pull-up, so the sleep force meets no fight and the held state is the only one
xmkn hm master mk vss sg13_lv_nmos w=0.5u l=0.13u
xmks mk stop vss vss sg13_lv_nmos w=0.5u l=0.13u ; stop cuts the keepers' pull-down, so a reset meets no fight
xmin master hm vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip master hm vdd vdd sg13_lv_pmos w=1u l=0.13u

xss1 hb mid ss1 vss sg13_lv_nmos w=1.5u l=0.13u
xss2 ss1 master ss2 vss sg13_lv_nmos w=1.5u l=0.13u
xss3 ss2 stop vss vss sg13_lv_nmos w=1.5u l=0.13u
xsp1 ss1 stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp2 ss2 stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsf hb sleep vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr hb stop vdd vdd sg13_lv_pmos w=1u l=0.13u
xskp hb hold skp vdd sg13_lv_pmos w=0.5u l=0.13u
xskq skp sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xskn hb hold sk vss sg13_lv_nmos w=0.5u l=0.13u
xsks sk stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xhn hold hb vss vss sg13_lv_nmos w=1u l=0.13u
xhp hold hb vdd vdd sg13_lv_pmos w=4u l=0.13u ; trips early on hb's fall and drives the 20u head

* estimated wire loads
cwb bias vss 1f
cwm mid vss 1f
cwo out vss 2f

.ends sq_outbuf
