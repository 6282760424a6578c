tap multiplier, sign edges at full scale and the major carry both ways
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

* code 0: s rises at 5 ns and falls at 30 ns; code 63 from 55 ns; 64 at 70 ns, 63 at 95 ns; 100 ps edges
vx0 x0 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0 95n 0 95.1n {vdd})
vx1 x1 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0 95n 0 95.1n {vdd})
vx2 x2 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0 95n 0 95.1n {vdd})
vx3 x3 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0 95n 0 95.1n {vdd})
vx4 x4 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0 95n 0 95.1n {vdd})
vx5 x5 0 dc 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0 95n 0 95.1n {vdd})
vx6 x6 0 dc 0 pwl(0 0 70n 0 70.1n {vdd} 95n {vdd} 95.1n 0)
vs s 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0)

.control
* final value of each event, the operating point of its final code (s = 1 is 128 more): code 0 with
* s = 1, code 0, code 64 and code 63
op
let supply = v(vdd)
set high = "$&supply"
echo "* s code y" > step_op.dat
foreach point 128 0 64 63
  let sign = floor($point / 128)
  let level = sign * $high
  alter vs dc = $&level
  set sign = "$&sign"
  let rest = $point - 128 * sign
  set code = "$&rest"
  foreach bit 0 1 2 3 4 5 6
    let level = (rest - 2 * floor(rest / 2)) * $high
    alter vx$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let y = -i(vholdp) + i(vholdm)
  echo "$sign $code $&y" >> step_op.dat
  destroy all
end

tran 40p 120n 0 80p
let y = -i(vholdp) + i(vholdm)
wrdata step.dat y v(x0) v(x6) v(s) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5) v(xdut.gp6) v(xdut.gm0) v(xdut.gm1) v(xdut.gm2) v(xdut.gm3) v(xdut.gm4) v(xdut.gm5) v(xdut.gm6)
.endc
.end
