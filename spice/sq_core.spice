.subckt sq_core p0 p90 p180 p270 vring kick b0 b1 b2 b3 vss

* main loop, X1 (p0) X4 (p90) X3 (p180) X2 (p270)
* n 12u/0.13u outweighs the drawn wiring and the buffer's coupling path, so
* band 0 at the slow corner still reaches 2.5 GHz at vctrl 0.9 V on the same
* rail voltage; p at twice n balances rise and fall at the operating rail
xmp0 p0 p90 vring vring sg13_lv_pmos w=24u l=0.13u ng=8
xmn0 p0 p90 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmp90 p90 p180 vring vring sg13_lv_pmos w=24u l=0.13u ng=8
xmn90 p90 p180 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmp180 p180 p270 vring vring sg13_lv_pmos w=24u l=0.13u ng=8
xmn180 p180 p270 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmp270 p270 p0 vring vring sg13_lv_pmos w=24u l=0.13u ng=8
xmn270 p270 p0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4

* feedback f1 to f4 from the opposite node, 0.8 of main
* below about 0.7 the forced latch (p0 and p180 high) holds at slow and cold
xfp0 p0 p180 vring vring sg13_lv_pmos w=19.2u l=0.13u ng=8
xfn0 p0 p180 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4
xfp90 p90 p270 vring vring sg13_lv_pmos w=19.2u l=0.13u ng=8
xfn90 p90 p270 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4
xfp180 p180 p0 vring vring sg13_lv_pmos w=19.2u l=0.13u ng=8
xfn180 p180 p0 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4
xfp270 p270 p90 vring vring sg13_lv_pmos w=19.2u l=0.13u ng=8
xfn270 p270 p90 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4

* start-up kick
* the ring is symmetric under p0 <-> p180, so a start from the latch (or from
* zero) never leaves it without a push. kick holds p0 low until vring is up;
* the other three nodes carry an off copy so that every node sees the same drain.
xk0 p0 kick vss vss sg13_lv_nmos w=1u l=0.13u
xk90 p90 vss vss vss sg13_lv_nmos w=1u l=0.13u
xk180 p180 vss vss vss sg13_lv_nmos w=1u l=0.13u
xk270 p270 vss vss vss sg13_lv_nmos w=1u l=0.13u

* band bank, one per phase
xbank0 p0 b0 b1 b2 b3 vss sq_bank
xbank90 p90 b0 b1 b2 b3 vss sq_bank
xbank180 p180 b0 b1 b2 b3 vss sq_bank
xbank270 p270 b0 b1 b2 b3 vss sq_bank

* rail decoupling
xdec vring vss cap_cmim w=10u l=10u
.ends

* binary bank of 1, 2, 4 and 8 units on one node
* unit 2.4u x 2.4u (9 fF) gives a band-0 step near 5% and a range of 1.6 to 1.8
* switch width scales with its group at 0.6u a unit: ron x c near 10 ps, and the
* off drain leaves about 6 fF less on the node at band 0 than at twice the width
.subckt sq_bank node b0 b1 b2 b3 vss
xc0 node g0 cap_cmim w=2.4u l=2.4u
xs0 g0 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u

xc1a node g1 cap_cmim w=2.4u l=2.4u
xc1b node g1 cap_cmim w=2.4u l=2.4u
xs1 g1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2

xc2a node g2 cap_cmim w=2.4u l=2.4u
xc2b node g2 cap_cmim w=2.4u l=2.4u
xc2c node g2 cap_cmim w=2.4u l=2.4u
xc2d node g2 cap_cmim w=2.4u l=2.4u
xs2 g2 b2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4

xc3a node g3 cap_cmim w=2.4u l=2.4u
xc3b node g3 cap_cmim w=2.4u l=2.4u
xc3c node g3 cap_cmim w=2.4u l=2.4u
xc3d node g3 cap_cmim w=2.4u l=2.4u
xc3e node g3 cap_cmim w=2.4u l=2.4u
xc3f node g3 cap_cmim w=2.4u l=2.4u
xc3g node g3 cap_cmim w=2.4u l=2.4u
xc3h node g3 cap_cmim w=2.4u l=2.4u
xs3 g3 b3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8
.ends
