cascoded mirror, segment 1 array, output currents as ratios of their nominal values
xdut ref gc b0 b1 b2 0 mirror_w3_l8_lc1_ref8_b0x1_b1x2_b2x4_rows3
iref 0 ref 8u
vgc gc 0 1.6
vb0 b0 0 1.2
vb1 b1 0 1.2
vb2 b2 0 1.2
.control
op
let b0_ratio = -i(vb0) / 1u
let b1_ratio = -i(vb1) / 2u
let b2_ratio = -i(vb2) / 4u
let ref_v = v(ref)
print b0_ratio b1_ratio b2_ratio ref_v
.endc
.end
