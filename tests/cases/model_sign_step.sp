tap multiplier model, s rising at full scale
.param vdd=3.3
ndut 0 0 0 0 0 0 0 s iw1 iw2 ip im vdd 0 tap_mdac_model
.model tap_mdac_model tap_mdac

vsupply vdd 0 {vdd}
iweight1 0 iw1 8u
iweight2 0 iw2 8u
vholdp ip 0 2.0
vholdm im 0 2.0
vs s 0 dc 0 pwl(0 0 5n 0 5.1n {vdd})

.control
pre_osdi ${model}
alter vs dc = 3.3
op
let final = -i(vholdp) + i(vholdm)
set final = "$&final"
tran 10p 20n 0 20p
let error = abs(-i(vholdp) + i(vholdm) - $final)
meas tran edge when v(s) = 1.65 rise = 1
meas tran settled when error = 1e-6 cross = last
let settle = settled - edge
print settle
.endc
.end
