.subckt sq_vtoi vring kick vctrl ibias en sleep vdd vss

* enable
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* sleep timer
* sleep rises 9 to 13 ns after en falls, after every output has been held at
* its own falling edge (up to eight ring periods, 7.8 ns at the slowest ring),
* and falls with en's rise. The timer follows the passives' corner, so bcs
* passives with the slow ring set its length
xtr enb rt vss rppd w=0.5u l=112u ; 57 kohm, 41 kohm let sleep in before the slowest stop at ss, 0 C, bcs
xtc rt vss cap_cmim w=12u l=12u ; 225 fF
xtd rt en vss vss sg13_lv_nmos w=1u l=0.13u ; empties the timer at once when en rises, so a quick second fall still waits
xsp1 awake enb vdd vdd sg13_lv_pmos w=2u l=0.13u ; awake = not (enb and rt), one gate from en on restart
xsp2 awake rt vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; long, as rt rises slowly through the threshold
xsn1 awake enb sx vss sg13_lv_nmos w=2u l=0.13u
xsn2 sx rt vss vss sg13_lv_nmos w=1u l=0.5u
xtip rtb rt vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xtin rtb rt vss vss sg13_lv_nmos w=0.3u l=0.5u
xap1 sy rtb vdd vdd sg13_lv_pmos w=1u l=0.13u ; sleep = not (en or rtb), also one gate from en
xap2 sleep en sy vdd sg13_lv_pmos w=1u l=0.13u
xan1 sleep en vss vss sg13_lv_nmos w=2u l=0.13u ; sleep drives about 30 fF of gates in every block
xan2 sleep rtb vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias input, 20 uA
xnb ibias ibias vss vss sg13_lv_nmos w=2u l=1u

* both input branches through one switch, off while asleep
* in the drains, where its drop leaves the saturated branches' currents alone
xsw pin awake sum vss sg13_lv_nmos w=16u l=0.13u ng=4

* restart boost while kick is high
* asleep, the mirror gate sits at vdd and the input branches alone need about
* 3 ns at slow to slew it to the mirror's threshold; this pulls it down until
* the rail is up. It leaves the mirror gate below its operating point, which
* the diode restores over about 2 ns, so the ring starts fast
xboost sum kick vss vss sg13_lv_nmos w=3u l=0.13u ; overshoot at 4u, slow start at 2u

* fixed branch, 4 x ibias
xnf sum ibias vss vss sg13_lv_nmos w=8u l=1u ng=4

* tuning branch
* 12u/0.5u on 1u x 2u of rppd (about 0.58 kohm) carries the rest of the input
* current, so the fixed branch is about a quarter of the sum at 0.7 V
xnt sum vctrl sdeg vss sg13_lv_nmos w=12u l=0.5u ng=2
xrd sdeg vss vss rppd w=1u l=2u

* cascode bias from a copy of ibias, six times over
* at the slow corner the mirror's output pair runs in triode and its current
* follows vcas, so 120 uA restores vcas after an en edge or a vctrl step about
* twice as fast as 60 uA. The diode is wide enough to leave both mirror devices
* about 0.16 V at typical, so the cascodes run saturated there
xncb vcas ibias vss vss sg13_lv_nmos w=12u l=1u ng=6
xpcb vcas vcas vcs vdd sg13_lv_pmos w=24u l=0.7u ng=4 ; vcas 0.51 V at typical
xpcs vcs sleep vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; off while asleep

* vcas at vss while asleep
* left to drift to vdd it would cut the cascodes off on restart, and 120 uA
* needs about 9 ns to bring the reservoir back; from vss the cascodes start
* fully on and the mirror works as a plain one while vcas rises
xvcd vcas sleep vss vss sg13_lv_nmos w=2u l=0.13u

* vcas reservoir
* on restart the output cascode's source rises with the rail and lifts vcas
* from vss through its gate. 1 pF lets vcas reach its bias with a small
* overshoot, from where the rail current no longer depends on it; 2.5 pF left
* vcas low for 20 ns and the frequency 7% slow 5 ns after en
xcas vdd vcas vdd vdd sg13_lv_pmos w=30u l=4u ng=6

* wide-swing cascoded mirror, 1 to 6.6
* the rail sees the input side's noise times the ratio, and xpm1's flicker
* decided the phase noise at 13.3. Half the ratio and 0.2u on the mirror pair
* take about 4 dB off and start faster, since pin slews with twice the current.
* At the slow corner the output pair runs in triode at vctrl 0.9 V, where its
* W/L (kept from 600u at 0.13u) sets the rail current. 5u fingers on both sides
xpm1 x1 pin vdd vdd sg13_lv_pmos w=140u l=0.2u ng=28
xpc1 pin vcas x1 vdd sg13_lv_pmos w=90u l=0.13u ng=18
xpm2 x2 pin vdd vdd sg13_lv_pmos w=925u l=0.2u ng=185
xpc2 vring vcas x2 vdd sg13_lv_pmos w=600u l=0.13u ng=120

* asleep: mirror gate to vdd, rail to vss
xpoff pin awake vdd vdd sg13_lv_pmos w=2u l=0.13u
xnoff vring sleep vss vss sg13_lv_nmos w=4u l=0.13u

* kick = not (awake and vring up)
* The weak long p on vring puts the release well under the rail at every corner.
* The capacitor makes kick follow vdd up at power-up, when vring follows vdd too
* and the gate alone left kick between the rails and the holds unset
xkp1 kick awake vdd vdd sg13_lv_pmos w=1u l=0.13u
xkp2 kick vring vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xkc kick vdd cap_cmim w=6.5u l=6.5u ; 60 fF, about twice kick's load; 30 fF lost the order at fast
xkn1 kick awake kx vss sg13_lv_nmos w=2u l=0.13u ; empties xkc as fast as the load alone
xkn2 kx vring vss vss sg13_lv_nmos w=4u l=0.13u ; as xkn1

* estimated wire loads
cwp pin vss 5f
cwk kick vss 3f
cws sleep vss 6f
.ends
