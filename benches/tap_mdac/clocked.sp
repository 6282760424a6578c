tap multiplier, supply current at 200 MHz with codes 63 and 64 alternating
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vssd tap_mdac

* supply, weight currents and a series source that reads the current returning through vss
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

* code 63, then a new code in the middle of every 5 ns period: 64, 63, 64 and so on, 100 ps edges;
* the first period starts the pattern and the next eight are averaged
vx0 x0 0 dc {vdd} pulse({vdd} 0 2.45n 0.1n 0.1n 4.9n 10n)
vx1 x1 0 dc {vdd} pulse({vdd} 0 2.45n 0.1n 0.1n 4.9n 10n)
vx2 x2 0 dc {vdd} pulse({vdd} 0 2.45n 0.1n 0.1n 4.9n 10n)
vx3 x3 0 dc {vdd} pulse({vdd} 0 2.45n 0.1n 0.1n 4.9n 10n)
vx4 x4 0 dc {vdd} pulse({vdd} 0 2.45n 0.1n 0.1n 4.9n 10n)
vx5 x5 0 dc {vdd} pulse({vdd} 0 2.45n 0.1n 0.1n 4.9n 10n)
vx6 x6 0 dc 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 4.9n 10n)
vs s 0 0

.control
* static current at the two codes
op
let supply = v(vdd)
set high = "$&supply"
let returned = i(vreturn)
echo "* code i_vss" > clocked_op.dat
echo "63 $&returned" >> clocked_op.dat
foreach bit 0 1 2 3 4 5
  alter vx$bit dc = 0
end
alter vx6 dc = $high
op
let returned = i(vreturn)
echo "64 $&returned" >> clocked_op.dat

tran 25p 45n 0 50p
wrdata clocked.dat i(vreturn) v(x6)
.endc
.end
