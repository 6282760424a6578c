segment 1 array with its cascode bias, every bit current as a ratio of its nominal value
xdut iw b0 b1 b2 0 tap_mdac_segment1
iweight 0 iw 8u

* bit drains at 1.965 V, where the schematic holds them at full scale at tt, 27 C and 3.3 V
vb0 b0 0 1.965
vb1 b1 0 1.965
vb2 b2 0 1.965

.control
op
let b0_ratio = -i(vb0) / 1u
let b1_ratio = -i(vb1) / 2u
let b2_ratio = -i(vb2) / 4u
let worst = abs(b0_ratio - 1)
if abs(b1_ratio - 1) > worst
  let worst = abs(b1_ratio - 1)
end
if abs(b2_ratio - 1) > worst
  let worst = abs(b2_ratio - 1)
end
let ratio_error_pct = 100 * worst
print b0_ratio b1_ratio b2_ratio ratio_error_pct
.endc
.end
