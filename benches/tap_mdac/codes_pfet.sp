tap multiplier, short form with the weight currents from a simple pfet mirror
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vssd tap_mdac

* supply and a series source that reads the current returning through vss
vsupply vdd 0 {vdd}
vreturn vssd 0 0

* weight currents from a pfet mirror on vdd, wells on vdd
ireference wa 0 8u
xreference wa wa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4
xweight1 d1 wa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4
xweight2 d2 wa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4
vsense1 d1 iw1 0
vsense2 d2 iw2 0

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
let iw1_ua = i(vsense1) * 1e6
let iw2_ua = i(vsense2) * 1e6
let iw1_v = v(iw1)
let iw2_v = v(iw2)
print iw1_ua iw2_ua iw1_v iw2_v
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
