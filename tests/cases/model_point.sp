tap multiplier model at one input, both outputs held at their own voltages
.param vdd=3.3
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd 0 tap_mdac
.subckt tap_mdac x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss
ndut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss tap_mdac_model
.model tap_mdac_model tap_mdac
.ends

vsupply vdd 0 {vdd}
iweight1 0 iw1 ${iw1}
iweight2 0 iw2 ${iw2}
vholdp ip 0 ${vip}
vholdm im 0 2.0

vx0 x0 0 ${x0}
vx1 x1 0 ${x1}
vx2 x2 0 ${x2}
vx3 x3 0 ${x3}
vx4 x4 0 ${x4}
vx5 x5 0 ${x5}
vx6 x6 0 ${x6}
vs s 0 ${s}

.control
pre_osdi ${model}
set numdgt=10
op
let into_p = -i(vholdp)
let into_m = -i(vholdm)
let supply = -i(vsupply)
print into_p into_m supply
.endc
.end
