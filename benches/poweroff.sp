susquad held in power-down, from the operating point with en low
.include ../spice/susquad.spice
.param vdd=1.2

* supplies, the bias current from its own so that vdd carries the IP alone
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}
ib vbias ibias 20u

* en held low through 50 ohm
ven en_src 0 0
ren en_src en 50

* vctrl at 0.9 V, where the tuning branch would draw most
vctrl vctrl_src 0 0.9
rctrl vctrl_src vctrl 50

* band 1000 from dc through the kit buffer
vb3 b3_src 0 {vdd}
vb0 b210_src 0 0
xbuf3 b3 b3_src vdig 0 sg13g2_buf_1
xbuf2 b2 b210_src vdig 0 sg13g2_buf_1
xbuf1 b1 b210_src vdig 0 sg13g2_buf_1
xbuf0 b0 b210_src vdig 0 sg13g2_buf_1

* the IP, 25 fF on each phase and two synchroniser clock pins on fdiv
xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f
clf fdiv 0 3f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 2n
meas tran idd avg i(vdd) from=0.5n to=2n
let off_ua = -1e6*idd
echo "off_ua = $&off_ua"
wrdata poweroff.txt v(clk0) v(clk90) v(clk180) v(clk270) v(fdiv) v(xip.vring)
.endc
.end
