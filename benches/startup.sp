susquad start-up from cold, from the forced latch, and with vdd ramping under en
.include ../spice/susquad.spice
.param vdd=1.2

* supplies and bias
vdd vdd 0 {vdd}
ibl vdd ibias_l 20u
ibc vdd ibias_c 20u

* en through 50 ohm, 100 ps edge at 0
ven en_src 0 pwl(0 0 100p {vdd})
ren en_src en 50

* vctrl 0.7 V through 50 ohm
vctrl vctrl_src 0 0.7
rctrl vctrl_src vctrl 50

* band 1000 from dc through the kit buffer, as reset drives it
vb3 b3_src 0 {vdd}
vb0 b210_src 0 0
xbuf3 b3 b3_src vdd 0 sg13g2_buf_1
xbuf2 b2 b210_src vdd 0 sg13g2_buf_1
xbuf1 b1 b210_src vdd 0 sg13g2_buf_1
xbuf0 b0 b210_src vdd 0 sg13g2_buf_1

* two copies, one from the latch and one cold
xlatch l0 l90 l180 l270 lfdiv vctrl ibias_l en b0 b1 b2 b3 vdd 0 susquad
xcold c0 c90 c180 c270 cfdiv vctrl ibias_c en b0 b1 b2 b3 vdd 0 susquad

* a third with en tied to its own supply, which ramps from 0 in 2 ns
vramp vdd_r 0 pwl(0 0 2n {vdd})
ibr vdd_r ibias_r 20u
xramp r0 r90 r180 r270 rfdiv vctrl ibias_r vdd_r b0 b1 b2 b3 vdd_r 0 susquad

* 25 fF loads
cl0 l0 0 25f
cl90 l90 0 25f
cl180 l180 0 25f
cl270 l270 0 25f
cc0 c0 0 25f
cc90 c90 0 25f
cc180 c180 0 25f
cc270 c270 0 25f
cr0 r0 0 25f
cr90 r90 0 25f
cr180 r180 0 25f
cr270 r270 0 25f

* p0, p180 and vring at the typical rail, p90 and p270 at vss
.ic v(xlatch.p0)=0.9 v(xlatch.p180)=0.9 v(xlatch.vring)=0.9 v(xlatch.p90)=0 v(xlatch.p270)=0
.ic v(xcold.p0)=0 v(xcold.p180)=0 v(xcold.vring)=0 v(xcold.p90)=0 v(xcold.p270)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 10n
wrdata startup_latched.txt v(l0) v(l90) v(l180) v(l270) v(lfdiv)
wrdata startup_cold.txt v(c0) v(c90) v(c180) v(c270) v(cfdiv)
wrdata startup_ramp.txt v(r0) v(r90) v(r180) v(r270) v(rfdiv) v(vdd_r)
.endc
.end
