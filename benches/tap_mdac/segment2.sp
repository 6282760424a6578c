segment 2 array with its cascode bias, every bit current as a ratio of its nominal value
xdut iw b3 b4 b5 b6 0 tap_mdac_segment2
iweight 0 iw 8u

* bit drains at 1.965 V, where the schematic holds them at full scale at tt, 27 C and 3.3 V
vb3 b3 0 1.965
vb4 b4 0 1.965
vb5 b5 0 1.965
vb6 b6 0 1.965

.control
op
let b3_ratio = -i(vb3) / 8u
let b4_ratio = -i(vb4) / 16u
let b5_ratio = -i(vb5) / 32u
let b6_ratio = -i(vb6) / 64u
let worst = abs(b3_ratio - 1)
if abs(b4_ratio - 1) > worst
  let worst = abs(b4_ratio - 1)
end
if abs(b5_ratio - 1) > worst
  let worst = abs(b5_ratio - 1)
end
if abs(b6_ratio - 1) > worst
  let worst = abs(b6_ratio - 1)
end
let ratio_error_pct = 100 * worst
print b3_ratio b4_ratio b5_ratio b6_ratio ratio_error_pct
.endc
.end
