tap multiplier model, codes 63 and 64 alternating at 200 MHz
.param vdd=3.3
ndut low low low low low low high 0 iw1 iw2 ip im vdd 0 tap_mdac_model
.model tap_mdac_model tap_mdac

vsupply vdd 0 {vdd}
iweight1 0 iw1 8u
iweight2 0 iw2 8u
vholdp ip 0 2.0
vholdm im 0 2.0

* code 63 with a change in the middle of every 5 ns period; 100 ps edges
vlow low 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
vhigh high 0 pulse({vdd} 0 2.5n 100p 100p 4.9n 10n)

.control
pre_osdi ${model}
tran 10p 45n 0 20p
meas tran supply avg i(vsupply) from = 5n to = 45n
.endc
.end
