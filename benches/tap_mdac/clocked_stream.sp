tap multiplier, supply current at 200 MHz on a fixed pseudorandom stream of 64 codes
* written by python -m batten_tiles.mdac.stream; edits are overwritten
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

* a new code in the middle of every 5 ns period; the first period starts the stream and the next
* 64 are averaged
*  89  51 103  78  29  58 117 106  84  41  83  39  79  31  62 125
* 122 116 104  80  33  67   7  14  28  56 113  98  68   9  18  36
*  73  19  38  77  27  54 109  90  53 107  86  45  91  55 111  94
*  61 123 118 108  88  49  99  70  13  26  52 105  82  37  75  23
*  46
vx0 x0 0 dc 0 pwl(0 {1*vdd} 12.45n {1*vdd} 12.55n {0*vdd} 17.45n {0*vdd} 17.55n {1*vdd} 22.45n {1*vdd} 22.55n {0*vdd} 27.45n {0*vdd} 27.55n {1*vdd} 32.45n {1*vdd} 32.55n {0*vdd} 42.45n {0*vdd} 42.55n {1*vdd} 67.45n {1*vdd} 67.55n {0*vdd} 72.45n {0*vdd} 72.55n {1*vdd} 77.45n {1*vdd} 77.55n {0*vdd} 97.45n {0*vdd} 97.55n {1*vdd} 112.45n {1*vdd} 112.55n {0*vdd} 127.45n {0*vdd} 127.55n {1*vdd} 132.45n {1*vdd} 132.55n {0*vdd} 142.45n {0*vdd} 142.55n {1*vdd} 147.45n {1*vdd} 147.55n {0*vdd} 157.45n {0*vdd} 157.55n {1*vdd} 167.45n {1*vdd} 167.55n {0*vdd} 172.45n {0*vdd} 172.55n {1*vdd} 182.45n {1*vdd} 182.55n {0*vdd} 187.45n {0*vdd} 187.55n {1*vdd} 192.45n {1*vdd} 192.55n {0*vdd} 197.45n {0*vdd} 197.55n {1*vdd} 207.45n {1*vdd} 207.55n {0*vdd} 212.45n {0*vdd} 212.55n {1*vdd} 232.45n {1*vdd} 232.55n {0*vdd} 237.45n {0*vdd} 237.55n {1*vdd} 247.45n {1*vdd} 247.55n {0*vdd} 262.45n {0*vdd} 262.55n {1*vdd} 272.45n {1*vdd} 272.55n {0*vdd} 277.45n {0*vdd} 277.55n {1*vdd} 282.45n {1*vdd} 282.55n {0*vdd} 292.45n {0*vdd} 292.55n {1*vdd} 297.45n {1*vdd} 297.55n {0*vdd} 302.45n {0*vdd} 302.55n {1*vdd} 317.45n {1*vdd} 317.55n {0*vdd})
vx1 x1 0 dc 0 pwl(0 {0*vdd} 2.45n {0*vdd} 2.55n {1*vdd} 17.45n {1*vdd} 17.55n {0*vdd} 22.45n {0*vdd} 22.55n {1*vdd} 27.45n {1*vdd} 27.55n {0*vdd} 32.45n {0*vdd} 32.55n {1*vdd} 37.45n {1*vdd} 37.55n {0*vdd} 47.45n {0*vdd} 47.55n {1*vdd} 72.45n {1*vdd} 72.55n {0*vdd} 77.45n {0*vdd} 77.55n {1*vdd} 82.45n {1*vdd} 82.55n {0*vdd} 102.45n {0*vdd} 102.55n {1*vdd} 117.45n {1*vdd} 117.55n {0*vdd} 132.45n {0*vdd} 132.55n {1*vdd} 137.45n {1*vdd} 137.55n {0*vdd} 147.45n {0*vdd} 147.55n {1*vdd} 152.45n {1*vdd} 152.55n {0*vdd} 162.45n {0*vdd} 162.55n {1*vdd} 172.45n {1*vdd} 172.55n {0*vdd} 177.45n {0*vdd} 177.55n {1*vdd} 187.45n {1*vdd} 187.55n {0*vdd} 192.45n {0*vdd} 192.55n {1*vdd} 197.45n {1*vdd} 197.55n {0*vdd} 202.45n {0*vdd} 202.55n {1*vdd} 212.45n {1*vdd} 212.55n {0*vdd} 217.45n {0*vdd} 217.55n {1*vdd} 237.45n {1*vdd} 237.55n {0*vdd} 242.45n {0*vdd} 242.55n {1*vdd} 252.45n {1*vdd} 252.55n {0*vdd} 267.45n {0*vdd} 267.55n {1*vdd} 277.45n {1*vdd} 277.55n {0*vdd} 282.45n {0*vdd} 282.55n {1*vdd} 287.45n {1*vdd} 287.55n {0*vdd} 297.45n {0*vdd} 297.55n {1*vdd} 302.45n {1*vdd} 302.55n {0*vdd} 307.45n {0*vdd} 307.55n {1*vdd})
vx2 x2 0 dc 0 pwl(0 {0*vdd} 7.45n {0*vdd} 7.55n {1*vdd} 22.45n {1*vdd} 22.55n {0*vdd} 27.45n {0*vdd} 27.55n {1*vdd} 32.45n {1*vdd} 32.55n {0*vdd} 37.45n {0*vdd} 37.55n {1*vdd} 42.45n {1*vdd} 42.55n {0*vdd} 52.45n {0*vdd} 52.55n {1*vdd} 77.45n {1*vdd} 77.55n {0*vdd} 82.45n {0*vdd} 82.55n {1*vdd} 87.45n {1*vdd} 87.55n {0*vdd} 107.45n {0*vdd} 107.55n {1*vdd} 122.45n {1*vdd} 122.55n {0*vdd} 137.45n {0*vdd} 137.55n {1*vdd} 142.45n {1*vdd} 142.55n {0*vdd} 152.45n {0*vdd} 152.55n {1*vdd} 157.45n {1*vdd} 157.55n {0*vdd} 167.45n {0*vdd} 167.55n {1*vdd} 177.45n {1*vdd} 177.55n {0*vdd} 182.45n {0*vdd} 182.55n {1*vdd} 192.45n {1*vdd} 192.55n {0*vdd} 197.45n {0*vdd} 197.55n {1*vdd} 202.45n {1*vdd} 202.55n {0*vdd} 207.45n {0*vdd} 207.55n {1*vdd} 217.45n {1*vdd} 217.55n {0*vdd} 222.45n {0*vdd} 222.55n {1*vdd} 242.45n {1*vdd} 242.55n {0*vdd} 247.45n {0*vdd} 247.55n {1*vdd} 257.45n {1*vdd} 257.55n {0*vdd} 272.45n {0*vdd} 272.55n {1*vdd} 282.45n {1*vdd} 282.55n {0*vdd} 287.45n {0*vdd} 287.55n {1*vdd} 292.45n {1*vdd} 292.55n {0*vdd} 302.45n {0*vdd} 302.55n {1*vdd} 307.45n {1*vdd} 307.55n {0*vdd} 312.45n {0*vdd} 312.55n {1*vdd})
vx3 x3 0 dc 0 pwl(0 {1*vdd} 2.45n {1*vdd} 2.55n {0*vdd} 12.45n {0*vdd} 12.55n {1*vdd} 27.45n {1*vdd} 27.55n {0*vdd} 32.45n {0*vdd} 32.55n {1*vdd} 37.45n {1*vdd} 37.55n {0*vdd} 42.45n {0*vdd} 42.55n {1*vdd} 47.45n {1*vdd} 47.55n {0*vdd} 57.45n {0*vdd} 57.55n {1*vdd} 82.45n {1*vdd} 82.55n {0*vdd} 87.45n {0*vdd} 87.55n {1*vdd} 92.45n {1*vdd} 92.55n {0*vdd} 112.45n {0*vdd} 112.55n {1*vdd} 127.45n {1*vdd} 127.55n {0*vdd} 142.45n {0*vdd} 142.55n {1*vdd} 147.45n {1*vdd} 147.55n {0*vdd} 157.45n {0*vdd} 157.55n {1*vdd} 162.45n {1*vdd} 162.55n {0*vdd} 172.45n {0*vdd} 172.55n {1*vdd} 182.45n {1*vdd} 182.55n {0*vdd} 187.45n {0*vdd} 187.55n {1*vdd} 197.45n {1*vdd} 197.55n {0*vdd} 202.45n {0*vdd} 202.55n {1*vdd} 207.45n {1*vdd} 207.55n {0*vdd} 212.45n {0*vdd} 212.55n {1*vdd} 222.45n {1*vdd} 222.55n {0*vdd} 227.45n {0*vdd} 227.55n {1*vdd} 247.45n {1*vdd} 247.55n {0*vdd} 252.45n {0*vdd} 252.55n {1*vdd} 262.45n {1*vdd} 262.55n {0*vdd} 277.45n {0*vdd} 277.55n {1*vdd} 287.45n {1*vdd} 287.55n {0*vdd} 292.45n {0*vdd} 292.55n {1*vdd} 297.45n {1*vdd} 297.55n {0*vdd} 307.45n {0*vdd} 307.55n {1*vdd} 312.45n {1*vdd} 312.55n {0*vdd} 317.45n {0*vdd} 317.55n {1*vdd})
vx4 x4 0 dc 0 pwl(0 {1*vdd} 7.45n {1*vdd} 7.55n {0*vdd} 17.45n {0*vdd} 17.55n {1*vdd} 32.45n {1*vdd} 32.55n {0*vdd} 37.45n {0*vdd} 37.55n {1*vdd} 42.45n {1*vdd} 42.55n {0*vdd} 47.45n {0*vdd} 47.55n {1*vdd} 52.45n {1*vdd} 52.55n {0*vdd} 62.45n {0*vdd} 62.55n {1*vdd} 87.45n {1*vdd} 87.55n {0*vdd} 92.45n {0*vdd} 92.55n {1*vdd} 97.45n {1*vdd} 97.55n {0*vdd} 117.45n {0*vdd} 117.55n {1*vdd} 132.45n {1*vdd} 132.55n {0*vdd} 147.45n {0*vdd} 147.55n {1*vdd} 152.45n {1*vdd} 152.55n {0*vdd} 162.45n {0*vdd} 162.55n {1*vdd} 167.45n {1*vdd} 167.55n {0*vdd} 177.45n {0*vdd} 177.55n {1*vdd} 187.45n {1*vdd} 187.55n {0*vdd} 192.45n {0*vdd} 192.55n {1*vdd} 202.45n {1*vdd} 202.55n {0*vdd} 207.45n {0*vdd} 207.55n {1*vdd} 212.45n {1*vdd} 212.55n {0*vdd} 217.45n {0*vdd} 217.55n {1*vdd} 227.45n {1*vdd} 227.55n {0*vdd} 232.45n {0*vdd} 232.55n {1*vdd} 252.45n {1*vdd} 252.55n {0*vdd} 257.45n {0*vdd} 257.55n {1*vdd} 267.45n {1*vdd} 267.55n {0*vdd} 282.45n {0*vdd} 282.55n {1*vdd} 292.45n {1*vdd} 292.55n {0*vdd} 297.45n {0*vdd} 297.55n {1*vdd} 302.45n {1*vdd} 302.55n {0*vdd} 312.45n {0*vdd} 312.55n {1*vdd} 317.45n {1*vdd} 317.55n {0*vdd})
vx5 x5 0 dc 0 pwl(0 {0*vdd} 2.45n {0*vdd} 2.55n {1*vdd} 12.45n {1*vdd} 12.55n {0*vdd} 22.45n {0*vdd} 22.55n {1*vdd} 37.45n {1*vdd} 37.55n {0*vdd} 42.45n {0*vdd} 42.55n {1*vdd} 47.45n {1*vdd} 47.55n {0*vdd} 52.45n {0*vdd} 52.55n {1*vdd} 57.45n {1*vdd} 57.55n {0*vdd} 67.45n {0*vdd} 67.55n {1*vdd} 92.45n {1*vdd} 92.55n {0*vdd} 97.45n {0*vdd} 97.55n {1*vdd} 102.45n {1*vdd} 102.55n {0*vdd} 122.45n {0*vdd} 122.55n {1*vdd} 137.45n {1*vdd} 137.55n {0*vdd} 152.45n {0*vdd} 152.55n {1*vdd} 157.45n {1*vdd} 157.55n {0*vdd} 167.45n {0*vdd} 167.55n {1*vdd} 172.45n {1*vdd} 172.55n {0*vdd} 182.45n {0*vdd} 182.55n {1*vdd} 192.45n {1*vdd} 192.55n {0*vdd} 197.45n {0*vdd} 197.55n {1*vdd} 207.45n {1*vdd} 207.55n {0*vdd} 212.45n {0*vdd} 212.55n {1*vdd} 217.45n {1*vdd} 217.55n {0*vdd} 222.45n {0*vdd} 222.55n {1*vdd} 232.45n {1*vdd} 232.55n {0*vdd} 237.45n {0*vdd} 237.55n {1*vdd} 257.45n {1*vdd} 257.55n {0*vdd} 262.45n {0*vdd} 262.55n {1*vdd} 272.45n {1*vdd} 272.55n {0*vdd} 287.45n {0*vdd} 287.55n {1*vdd} 297.45n {1*vdd} 297.55n {0*vdd} 302.45n {0*vdd} 302.55n {1*vdd} 307.45n {1*vdd} 307.55n {0*vdd} 317.45n {0*vdd} 317.55n {1*vdd})
vx6 x6 0 dc 0 pwl(0 {1*vdd} 2.45n {1*vdd} 2.55n {0*vdd} 7.45n {0*vdd} 7.55n {1*vdd} 17.45n {1*vdd} 17.55n {0*vdd} 27.45n {0*vdd} 27.55n {1*vdd} 42.45n {1*vdd} 42.55n {0*vdd} 47.45n {0*vdd} 47.55n {1*vdd} 52.45n {1*vdd} 52.55n {0*vdd} 57.45n {0*vdd} 57.55n {1*vdd} 62.45n {1*vdd} 62.55n {0*vdd} 72.45n {0*vdd} 72.55n {1*vdd} 97.45n {1*vdd} 97.55n {0*vdd} 102.45n {0*vdd} 102.55n {1*vdd} 107.45n {1*vdd} 107.55n {0*vdd} 127.45n {0*vdd} 127.55n {1*vdd} 142.45n {1*vdd} 142.55n {0*vdd} 157.45n {0*vdd} 157.55n {1*vdd} 162.45n {1*vdd} 162.55n {0*vdd} 172.45n {0*vdd} 172.55n {1*vdd} 177.45n {1*vdd} 177.55n {0*vdd} 187.45n {0*vdd} 187.55n {1*vdd} 197.45n {1*vdd} 197.55n {0*vdd} 202.45n {0*vdd} 202.55n {1*vdd} 212.45n {1*vdd} 212.55n {0*vdd} 217.45n {0*vdd} 217.55n {1*vdd} 222.45n {1*vdd} 222.55n {0*vdd} 227.45n {0*vdd} 227.55n {1*vdd} 237.45n {1*vdd} 237.55n {0*vdd} 242.45n {0*vdd} 242.55n {1*vdd} 262.45n {1*vdd} 262.55n {0*vdd} 267.45n {0*vdd} 267.55n {1*vdd} 277.45n {1*vdd} 277.55n {0*vdd} 292.45n {0*vdd} 292.55n {1*vdd} 302.45n {1*vdd} 302.55n {0*vdd} 307.45n {0*vdd} 307.55n {1*vdd} 312.45n {1*vdd} 312.55n {0*vdd})
vs s 0 0

* marks the middle of every period for the post step, and drives nothing
vclock clock 0 pulse(0 1 2.45n 0.1n 0.1n 4.9n 10n)

.control
* static current at codes 63 and 64
op
let supply = v(vdd)
set high = "$&supply"
echo "* code i_vss" > clocked_op.dat
foreach point 63 64
  let rest = $point
  foreach bit 0 1 2 3 4 5 6
    let level = (rest - 2 * floor(rest / 2)) * $high
    alter vx$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let returned = i(vreturn)
  echo "$point $&returned" >> clocked_op.dat
  destroy all
end

tran 25p 325n 0 50p
wrdata clocked.dat i(vreturn) v(clock)
.endc
.end
