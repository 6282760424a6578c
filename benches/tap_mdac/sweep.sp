tap multiplier, full sweep: all 128 codes for both signs
.param iw = 8u
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vssd tap_mdac

* supply, weight currents and a series source that reads the current returning through vss
vsupply vdd 0 {vdd}
vreturn vssd 0 0
iweight1 0 iw1 {iw}
iweight2 0 iw2 {iw}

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
echo "* s code i_ip i_im i_vss" > sweep.dat
foreach sign 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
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
    echo "$sign $code $&into_p $&into_m $&returned" >> sweep.dat
    destroy all
  end
end
.endc
.end
