tap multiplier, short form: code 0, each bit alone and both sides of every carry, for both signs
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

* inputs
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
let supply = v(vdd)
set high = "$&supply"
echo "* s code i_ip i_im i_vss" > codes.dat
foreach sign 0 1
  foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64
    let level = $sign * $high
    alter vs dc = $&level
    let rest = $code
    foreach bit 0 1 2 3 4 5 6
      let level = (rest - 2 * floor(rest / 2)) * $high
      alter vx$bit dc = $&level
      let rest = floor(rest / 2)
    end
    op
    let into_p = -i(vholdp)
    let into_m = -i(vholdm)
    let returned = i(vreturn)
    echo "$sign $code $&into_p $&into_m $&returned" >> codes.dat
    destroy all
  end
end
.endc
.end
