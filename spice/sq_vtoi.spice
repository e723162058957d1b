.subckt sq_vtoi vring kick vctrl ibias en vdd vss

* enable
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias input, 20 uA
xnb ibias ibias vss vss sg13_lv_nmos w=2u l=1u

* fixed branch, 2 x ibias
xnf pin ibias vss vss sg13_lv_nmos w=4u l=1u ng=2

* tuning branch
* 6u/0.5u on 2u of rppd (about 1.1 kohm) carries the rest of the input current,
* so the fixed branch is about a quarter of the sum at 0.7 V
xnt pin vctrl sdeg vss sg13_lv_nmos w=6u l=0.5u
xrd sdeg vss vss rppd w=0.5u l=2u

* cascode bias from a copy of ibias, three times over
* 3u/0.7u at 60 uA sits one saturation voltage below the mirror's gate
xncb vcas ibias vss vss sg13_lv_nmos w=6u l=1u ng=3
xpcb vcas vcas vdd vdd sg13_lv_pmos w=3u l=0.7u ng=2

* vcas reservoir
* the output cascode's source jumps about 0.35 V when en rises and drags vcas
* through its gate; 2.5 pF of gate to vdd holds vcas within 30 mV, so the rail
* comes up in about 1.5 ns instead of 8
xcas vdd vcas vdd vdd sg13_lv_pmos w=30u l=10u ng=6

* wide-swing cascoded mirror, 1 to 10
* 0.2u length keeps the gate charge small enough for a 1.5 ns start; 300u of
* output width is what holds the slow corner's rail (0.95 V at 1.08 V) near
* saturation, and 2.4 GHz at vctrl 0.9 V on band 0 there
xpm1 x1 pin vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6
xpc1 pin vcas x1 vdd sg13_lv_pmos w=30u l=0.2u ng=6
xpm2 x2 pin vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60
xpc2 vring vcas x2 vdd sg13_lv_pmos w=300u l=0.2u ng=60

* disable: mirror gate to vdd, rail to vss
xpoff pin en vdd vdd sg13_lv_pmos w=2u l=0.13u
xnoff vring enb vss vss sg13_lv_nmos w=4u l=0.13u

* kick = not (en and vring up)
* the weak long p on vring puts the release well under the rail at every corner
xkp1 kick en vdd vdd sg13_lv_pmos w=1u l=0.13u
xkp2 kick vring vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xkn1 kick en kx vss sg13_lv_nmos w=1u l=0.13u
xkn2 kx vring vss vss sg13_lv_nmos w=2u l=0.13u

* estimated wire loads
cwp pin vss 5f
cwk kick vss 3f
.ends
