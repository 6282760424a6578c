tap multiplier, eight taps on shared outputs with an impulse walked from tap to tap, 200 MHz unless period is given
vsupply vdd 0 {vdd}
vs s 0 0
vlow low 0 0

* outputs held at 2.0 V through 50 ohm, 0.5 pF to ground
vholdp holdp 0 2.0
rloadp holdp ip 50
cloadp ip 0 0.5p
vholdm holdm 0 2.0
rloadm holdm im 50
cloadm im 0 0.5p

.param period = 5n
vperiod clock 0 {period}

* eight taps of equal weight; every tap idles at code 64 and tap k is at code 0 in clock period
* k + 1, with 100 ps edges
xtap0 low low low low low low x6_0 s iw1_0 iw2_0 ip im vdd 0 tap_mdac
iweight1_0 0 iw1_0 8u
iweight2_0 0 iw2_0 8u
vx6_0 x6_0 0 dc {vdd} pwl(0 {vdd} {1*period} {vdd} {1*period+0.1n} 0 {2*period} 0 {2*period+0.1n} {vdd})
xtap1 low low low low low low x6_1 s iw1_1 iw2_1 ip im vdd 0 tap_mdac
iweight1_1 0 iw1_1 8u
iweight2_1 0 iw2_1 8u
vx6_1 x6_1 0 dc {vdd} pwl(0 {vdd} {2*period} {vdd} {2*period+0.1n} 0 {3*period} 0 {3*period+0.1n} {vdd})
xtap2 low low low low low low x6_2 s iw1_2 iw2_2 ip im vdd 0 tap_mdac
iweight1_2 0 iw1_2 8u
iweight2_2 0 iw2_2 8u
vx6_2 x6_2 0 dc {vdd} pwl(0 {vdd} {3*period} {vdd} {3*period+0.1n} 0 {4*period} 0 {4*period+0.1n} {vdd})
xtap3 low low low low low low x6_3 s iw1_3 iw2_3 ip im vdd 0 tap_mdac
iweight1_3 0 iw1_3 8u
iweight2_3 0 iw2_3 8u
vx6_3 x6_3 0 dc {vdd} pwl(0 {vdd} {4*period} {vdd} {4*period+0.1n} 0 {5*period} 0 {5*period+0.1n} {vdd})
xtap4 low low low low low low x6_4 s iw1_4 iw2_4 ip im vdd 0 tap_mdac
iweight1_4 0 iw1_4 8u
iweight2_4 0 iw2_4 8u
vx6_4 x6_4 0 dc {vdd} pwl(0 {vdd} {5*period} {vdd} {5*period+0.1n} 0 {6*period} 0 {6*period+0.1n} {vdd})
xtap5 low low low low low low x6_5 s iw1_5 iw2_5 ip im vdd 0 tap_mdac
iweight1_5 0 iw1_5 8u
iweight2_5 0 iw2_5 8u
vx6_5 x6_5 0 dc {vdd} pwl(0 {vdd} {6*period} {vdd} {6*period+0.1n} 0 {7*period} 0 {7*period+0.1n} {vdd})
xtap6 low low low low low low x6_6 s iw1_6 iw2_6 ip im vdd 0 tap_mdac
iweight1_6 0 iw1_6 8u
iweight2_6 0 iw2_6 8u
vx6_6 x6_6 0 dc {vdd} pwl(0 {vdd} {7*period} {vdd} {7*period+0.1n} 0 {8*period} 0 {8*period+0.1n} {vdd})
xtap7 low low low low low low x6_7 s iw1_7 iw2_7 ip im vdd 0 tap_mdac
iweight1_7 0 iw1_7 8u
iweight2_7 0 iw2_7 8u
vx6_7 x6_7 0 dc {vdd} pwl(0 {vdd} {8*period} {vdd} {8*period+0.1n} 0 {9*period} 0 {9*period+0.1n} {vdd})

.control
op
let supply = v(vdd)
set high = "$&supply"
let length = v(clock)
set period = "$&length"
let last = 9.2 * length
set stop = "$&last"
destroy all
echo "* kind period y" > impulse8.dat

* the 10 MHz reference: the operating point with tap k - 1 at code 0, for periods k = 1 to 8
foreach k 1 2 3 4 5 6 7 8
  foreach j 0 1 2 3 4 5 6 7
    alter vx6_$j dc = $high
  end
  let tap = $k - 1
  alter vx6_$&tap dc = 0
  op
  let y = -i(vholdp) + i(vholdm)
  echo "reference $k $&y" >> impulse8.dat
  destroy all
end
foreach j 0 1 2 3 4 5 6 7
  alter vx6_$j dc = $high
end

* the output sampled at the end of each clock period
tran 10p $stop 0 20p
let y = -i(vholdp) + i(vholdm)
foreach k 1 2 3 4 5 6 7 8
  let when = $period + $period * $k
  meas tran sample find y at=$&when
  echo "sample $k $&sample" >> impulse8.dat
end
.endc
.end
