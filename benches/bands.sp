susquad bands at vctrl 0.5, 0.7 and 0.9 V
.include ../spice/susquad.spice
.param vdd=1.2
.param band=0

* band bits from the band number
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8)}

* supplies and bias
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
ib vdd ibias 20u

* en at 0 through 50 ohm
ven en_src 0 pwl(0 0 100p {vdd})
ren en_src en 50

* vctrl 0.5 V, 0.7 V from 12 ns, 0.9 V from 17 ns
vctrl vctrl_src 0 pwl(0 0.5 12n 0.5 12.1n 0.7 17n 0.7 17.1n 0.9)
rctrl vctrl_src vctrl 50

* band from dc through the kit buffer
vb0 b0_src 0 {vdd*bit0}
vb1 b1_src 0 {vdd*bit1}
vb2 b2_src 0 {vdd*bit2}
vb3 b3_src 0 {vdd*bit3}
xdrv0 b0 b0_src vdig 0 sg13g2_buf_1
xdrv1 b1 b1_src vdig 0 sg13g2_buf_1
xdrv2 b2 b2_src vdig 0 sg13g2_buf_1
xdrv3 b3 b3_src vdig 0 sg13g2_buf_1

xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let index = 0
while index < 16
  alterparam band = $&index
  reset
  tran 2p 22n
  wrdata bands_{$&index}.txt v(clk0)
  let index = index + 1
end
.endc
.end
