tap multiplier, output compliance: full scale with both outputs swept down from 2.0 V in 50 mV steps
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd 0 tap_mdac
vsupply vdd 0 {vdd}
iweight1 0 iw1 8u
iweight2 0 iw2 8u

* outputs held through 50 ohm at the swept voltage, 0.5 pF to ground
vholdp holdp 0 2.0
rloadp holdp ip 50
cloadp ip 0 0.5p
vholdm holdm 0 2.0
rloadm holdm im 50
cloadm im 0 0.5p

* full scale: x = 0, s = 0 steers every bit to ip
vx0 x0 0 0
vx1 x1 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 0
vx5 x5 0 0
vx6 x6 0 0
vs s 0 0

.control
echo "* vout y" > compliance.dat
foreach vout 2.0 1.95 1.9 1.85 1.8 1.75 1.7 1.65 1.6 1.55 1.5 1.45 1.4 1.35 1.3 1.25 1.2 1.15 1.1 1.05 1.0 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5
  alter vholdp dc = $vout
  alter vholdm dc = $vout
  op
  let y = -i(vholdp) + i(vholdm)
  echo "$vout $&y" >> compliance.dat
  destroy all
end
.endc
.end
