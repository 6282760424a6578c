tap multiplier, model check: all codes of both signs at the weight currents of each set
${header}
.param vdd=3.3
.include ${netlist}
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd 0 tap_mdac

* supply, and weight currents through series sources that read them
vsupply vdd 0 {vdd}
iweight1 0 feed1 8u
vsense1 feed1 iw1 0
iweight2 0 feed2 8u
vsense2 feed2 iw2 0

* outputs held at 2.0 V through 50 ohm
vholdp holdp 0 2.0
rloadp holdp ip 50
vholdm holdm 0 2.0
rloadm holdm im 50

* code and sign as swept voltages, decoded into bits at 0 V and VDD
vcode code 0 0
vsign sign 0 0
bx0 x0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bx1 x1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bx2 x2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bx3 x3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bx4 x4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bx5 x5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bx6 x6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bs s 0 v = {vdd} * v(sign)

.control
${osdi}
set wr_singlescale
set wr_vecnames
* iw1 = 8 uA, iw2 = 8 uA
alter iweight1 dc = 8u
alter iweight2 dc = 8u
dc vcode 0 127 1 vsign 0 1 1
let sign = v(sign)
let weight1 = i(vsense1)
let weight2 = i(vsense2)
let into_p = -i(vholdp)
let into_m = -i(vholdm)
let pin1 = v(iw1)
let pin2 = v(iw2)
wrdata iw_8_8.dat sign weight1 weight2 into_p into_m pin1 pin2

* iw1 = 4 uA, iw2 = 4 uA
alter iweight1 dc = 4u
alter iweight2 dc = 4u
dc vcode 0 127 1 vsign 0 1 1
let sign = v(sign)
let weight1 = i(vsense1)
let weight2 = i(vsense2)
let into_p = -i(vholdp)
let into_m = -i(vholdm)
let pin1 = v(iw1)
let pin2 = v(iw2)
wrdata iw_4_4.dat sign weight1 weight2 into_p into_m pin1 pin2

* iw1 = 8 uA, iw2 = 6 uA
alter iweight1 dc = 8u
alter iweight2 dc = 6u
dc vcode 0 127 1 vsign 0 1 1
let sign = v(sign)
let weight1 = i(vsense1)
let weight2 = i(vsense2)
let into_p = -i(vholdp)
let into_m = -i(vholdm)
let pin1 = v(iw1)
let pin2 = v(iw2)
wrdata iw_8_6.dat sign weight1 weight2 into_p into_m pin1 pin2
.endc
.end
