tap multiplier, major-carry step 63 to 64 and back, then a sign toggle at code 63
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd 0 tap_mdac
vsupply vdd 0 {vdd}
iweight1 0 iw1 8u
iweight2 0 iw2 8u

* outputs held at 2.0 V through 50 ohm, 0.5 pF to ground
vholdp holdp 0 2.0
rloadp holdp ip 50
cloadp ip 0 0.5p
vholdm holdm 0 2.0
rloadm holdm im 50
cloadm im 0 0.5p

* code 63, to 64 at 10 ns, back to 63 at 40 ns; s rises at 70 ns; 100 ps edges
vx0 x0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})
vx1 x1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})
vx2 x2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})
vx3 x3 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})
vx4 x4 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})
vx5 x5 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})
vx6 x6 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
vs s 0 pwl(0 0 70n 0 70.1n {vdd})

.control
tran 10p 100n 0 20p
let y = -i(vholdp) + i(vholdm)
wrdata step.dat y v(x6) v(s)
.endc
.end
