tap multiplier, weight pin voltages at full scale
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vssd tap_mdac

vsupply vdd 0 {vdd}
vreturn vssd 0 0
iweight1 0 iw1 8u
iweight2 0 iw2 8u

* outputs held at 2.0 V through 50 ohm, 0.5 pF to ground
vholdp holdp 0 2.0
rloadp holdp ip 50
cloadp ip 0 0.5p
vholdm holdm 0 2.0
rloadm holdm im 50
cloadm im 0 0.5p

* x = 0, s = 0
vx0 x0 0 0
vx1 x1 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 0
vx5 x5 0 0
vx6 x6 0 0
vs s 0 0

.control
op
let iw1_v = v(iw1)
let iw2_v = v(iw2)
print iw1_v iw2_v
.endc
.end
