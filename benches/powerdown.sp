susquad power-down: held state, restart, the stop at four phases of en, and en again before sleep
.include ../spice/susquad.spice
.param vdd=1.2

* four copies start from the operating point with en low, the long-held
* state, come up at 1 ns and go down again 0.61 ns apart, which puts the stop
* at four phases of clk0 and of fdiv; a fifth stops with the first and comes
* up again 4 ns later, after the stop and before sleep
.param trise=1n tfall=8n tstep=0.61n trearm=4n

* band, vctrl and end of the record, moved by make stop-slowest with tfall and tstep
.param band=8 vlevel=0.9 tend=17.5n
.func bit(k) {floor(band/pow(2,k)) - 2*floor(band/pow(2,k+1))}
.csparam tend={tend}

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* bias currents, still driven while en is low
ib1 vbias ibias1 20u
ib2 vbias ibias2 20u
ib3 vbias ibias3 20u
ib4 vbias ibias4 20u
ib5 vbias ibias5 20u

* en through 50 ohm with 100 ps edges
ven1 en1_src 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {tfall} {vdd} {tfall+100p} 0)
ven2 en2_src 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {tfall+1*tstep} {vdd} {tfall+1*tstep+100p} 0)
ven3 en3_src 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {tfall+2*tstep} {vdd} {tfall+2*tstep+100p} 0)
ven4 en4_src 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {tfall+3*tstep} {vdd} {tfall+3*tstep+100p} 0)
ren1 en1_src en1 50
ren2 en2_src en2 50
ren3 en3_src en3 50
ren4 en4_src en4 50
ven5 en5_src 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {tfall} {vdd} {tfall+100p} 0 {tfall+trearm} 0 {tfall+trearm+100p} {vdd})
ren5 en5_src en5 50

* vctrl at 0.9 V, where the tuning branch would draw most
vctrl vctrl_src 0 {vlevel}
rctrl vctrl_src vctrl 50

* band from dc through the kit buffers
vb3 b3_src 0 {vdd*bit(3)}
vb2 b2_src 0 {vdd*bit(2)}
vb1 b1_src 0 {vdd*bit(1)}
vb0 b0_src 0 {vdd*bit(0)}
xbuf3 b3 b3_src vdig 0 sg13g2_buf_1
xbuf2 b2 b2_src vdig 0 sg13g2_buf_1
xbuf1 b1 b1_src vdig 0 sg13g2_buf_1
xbuf0 b0 b0_src vdig 0 sg13g2_buf_1

* the copies, 25 fF on each phase and two synchroniser clock pins on fdiv
xip1 c1_0 c1_90 c1_180 c1_270 c1_fdiv vctrl ibias1 en1 b0 b1 b2 b3 vdd 0 susquad
cl1_0 c1_0 0 25f
cl1_90 c1_90 0 25f
cl1_180 c1_180 0 25f
cl1_270 c1_270 0 25f
cl1_fdiv c1_fdiv 0 3f
xip2 c2_0 c2_90 c2_180 c2_270 c2_fdiv vctrl ibias2 en2 b0 b1 b2 b3 vdd 0 susquad
cl2_0 c2_0 0 25f
cl2_90 c2_90 0 25f
cl2_180 c2_180 0 25f
cl2_270 c2_270 0 25f
cl2_fdiv c2_fdiv 0 3f
xip3 c3_0 c3_90 c3_180 c3_270 c3_fdiv vctrl ibias3 en3 b0 b1 b2 b3 vdd 0 susquad
cl3_0 c3_0 0 25f
cl3_90 c3_90 0 25f
cl3_180 c3_180 0 25f
cl3_270 c3_270 0 25f
cl3_fdiv c3_fdiv 0 3f
xip4 c4_0 c4_90 c4_180 c4_270 c4_fdiv vctrl ibias4 en4 b0 b1 b2 b3 vdd 0 susquad
cl4_0 c4_0 0 25f
cl4_90 c4_90 0 25f
cl4_180 c4_180 0 25f
cl4_270 c4_270 0 25f
cl4_fdiv c4_fdiv 0 3f
xip5 c5_0 c5_90 c5_180 c5_270 c5_fdiv vctrl ibias5 en5 b0 b1 b2 b3 vdd 0 susquad
cl5_0 c5_0 0 25f
cl5_90 c5_90 0 25f
cl5_180 c5_180 0 25f
cl5_270 c5_270 0 25f
cl5_fdiv c5_fdiv 0 3f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p $&tend

wrdata powerdown_1.txt v(c1_0) v(c1_90) v(c1_180) v(c1_270) v(c1_fdiv) v(xip1.sleep)
wrdata powerdown_2.txt v(c2_0) v(c2_90) v(c2_180) v(c2_270) v(c2_fdiv) v(xip2.sleep)
wrdata powerdown_3.txt v(c3_0) v(c3_90) v(c3_180) v(c3_270) v(c3_fdiv) v(xip3.sleep)
wrdata powerdown_4.txt v(c4_0) v(c4_90) v(c4_180) v(c4_270) v(c4_fdiv) v(xip4.sleep)
wrdata powerdown_5.txt v(c5_0) v(c5_90) v(c5_180) v(c5_270) v(c5_fdiv) v(xip5.sleep)

* hold flip-flops of every buffer, for their timing margins
wrdata powerdown_latches_1.txt v(xip1.xbuf0.mid) v(xip1.xbuf0.master) v(xip1.xbuf0.held) v(xip1.xbuf0.master2) v(xip1.xbuf0.hold) v(xip1.xbuf90.mid) v(xip1.xbuf90.master) v(xip1.xbuf90.held) v(xip1.xbuf90.master2) v(xip1.xbuf90.hold) v(xip1.xbuf180.mid) v(xip1.xbuf180.master) v(xip1.xbuf180.held) v(xip1.xbuf180.master2) v(xip1.xbuf180.hold) v(xip1.xbuf270.mid) v(xip1.xbuf270.master) v(xip1.xbuf270.held) v(xip1.xbuf270.master2) v(xip1.xbuf270.hold)
wrdata powerdown_latches_2.txt v(xip2.xbuf0.mid) v(xip2.xbuf0.master) v(xip2.xbuf0.held) v(xip2.xbuf0.master2) v(xip2.xbuf0.hold) v(xip2.xbuf90.mid) v(xip2.xbuf90.master) v(xip2.xbuf90.held) v(xip2.xbuf90.master2) v(xip2.xbuf90.hold) v(xip2.xbuf180.mid) v(xip2.xbuf180.master) v(xip2.xbuf180.held) v(xip2.xbuf180.master2) v(xip2.xbuf180.hold) v(xip2.xbuf270.mid) v(xip2.xbuf270.master) v(xip2.xbuf270.held) v(xip2.xbuf270.master2) v(xip2.xbuf270.hold)
wrdata powerdown_latches_3.txt v(xip3.xbuf0.mid) v(xip3.xbuf0.master) v(xip3.xbuf0.held) v(xip3.xbuf0.master2) v(xip3.xbuf0.hold) v(xip3.xbuf90.mid) v(xip3.xbuf90.master) v(xip3.xbuf90.held) v(xip3.xbuf90.master2) v(xip3.xbuf90.hold) v(xip3.xbuf180.mid) v(xip3.xbuf180.master) v(xip3.xbuf180.held) v(xip3.xbuf180.master2) v(xip3.xbuf180.hold) v(xip3.xbuf270.mid) v(xip3.xbuf270.master) v(xip3.xbuf270.held) v(xip3.xbuf270.master2) v(xip3.xbuf270.hold)
wrdata powerdown_latches_4.txt v(xip4.xbuf0.mid) v(xip4.xbuf0.master) v(xip4.xbuf0.held) v(xip4.xbuf0.master2) v(xip4.xbuf0.hold) v(xip4.xbuf90.mid) v(xip4.xbuf90.master) v(xip4.xbuf90.held) v(xip4.xbuf90.master2) v(xip4.xbuf90.hold) v(xip4.xbuf180.mid) v(xip4.xbuf180.master) v(xip4.xbuf180.held) v(xip4.xbuf180.master2) v(xip4.xbuf180.hold) v(xip4.xbuf270.mid) v(xip4.xbuf270.master) v(xip4.xbuf270.held) v(xip4.xbuf270.master2) v(xip4.xbuf270.hold)
wrdata powerdown_latches_5.txt v(xip5.xbuf0.mid) v(xip5.xbuf0.master) v(xip5.xbuf0.held) v(xip5.xbuf0.master2) v(xip5.xbuf0.hold) v(xip5.xbuf90.mid) v(xip5.xbuf90.master) v(xip5.xbuf90.held) v(xip5.xbuf90.master2) v(xip5.xbuf90.hold) v(xip5.xbuf180.mid) v(xip5.xbuf180.master) v(xip5.xbuf180.held) v(xip5.xbuf180.master2) v(xip5.xbuf180.hold) v(xip5.xbuf270.mid) v(xip5.xbuf270.master) v(xip5.xbuf270.held) v(xip5.xbuf270.master2) v(xip5.xbuf270.hold)
.endc
.end
