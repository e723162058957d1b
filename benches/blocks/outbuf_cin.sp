sq_outbuf load on a ring node

.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.include ../../spice/sq_outbuf.spice
.include ../../spice/sq_preload.spice

vdd vdd 0 {vdd}

* small signal, ring node held at its mean level
vring_ac ring_ac 0 dc 0.4 ac 1
xbuf_ac ring_ac out_ac 0 0 0 vdd 0 sq_outbuf
cout_ac out_ac 0 25f
xload_ac out_ac 0 vdd 0 sq_preload

* large signal, the ring node forced through 0.8 V edges of 50 ps at 2.0 GHz
vring_edge ring_edge 0 pulse(0 0.8 0.2n 50p 50p 200p 500p)
xbuf_edge ring_edge out_edge 0 0 0 vdd 0 sq_outbuf
cout_edge out_edge 0 25f
xload_edge out_edge 0 vdd 0 sq_preload

.control
ac lin 1 2e9 2e9
let cin_ac_ff = -1e15*imag(i(vring_ac))/(2*pi*2e9)
echo "cin_ac_ff = $&cin_ac_ff"

* The window covers the edge and 20 ps after it, to leave out the bias resistor's current between edges.
tran 1p 10n
meas tran charge_rise integ i(vring_edge) from=8.2n to=8.27n
meas tran charge_fall integ i(vring_edge) from=8.45n to=8.52n
let cin_edge_ff = 1e15*(abs(charge_rise)+abs(charge_fall))/(2*0.8)
echo "cin_edge_ff = $&cin_edge_ff"

* whole half periods, bias resistor current included
meas tran half_rise integ i(vring_edge) from=8.2n to=8.45n
meas tran half_fall integ i(vring_edge) from=8.45n to=8.7n
let cin_half_ff = 1e15*(abs(half_rise)+abs(half_fall))/(2*0.8)
echo "cin_half_ff = $&cin_half_ff"
.endc

.end
