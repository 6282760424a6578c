tap multiplier, cascode bias: saturation margins at full scale, vds less vdsat of each device
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd 0 tap_mdac
vsupply vdd 0 {vdd}
iweight1 0 iw1 8u
iweight2 0 iw2 8u
vholdp holdp 0 2.0
rloadp holdp ip 50
vholdm holdm 0 2.0
rloadm holdm im 50
vx0 x0 0 0
vx1 x1 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 0
vx5 x5 0 0
vx6 x6 0 0
vs s 0 0

* units: xu1_3 of segment 1 and xu2_2 of segment 2 are reference units, xu2_3 of segment 1 is bit 0
* and xu1_3 of segment 2 a unit of bit 6
.control
op
let ref1_mirror_v = @m.xdut.xseg1.xmirror.xu1_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg1.xmirror.xu1_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let ref1_cascode_v = @m.xdut.xseg1.xmirror.xu1_3.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg1.xmirror.xu1_3.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let bit0_mirror_v = @m.xdut.xseg1.xmirror.xu2_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg1.xmirror.xu2_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let bit0_cascode_v = @m.xdut.xseg1.xmirror.xu2_3.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg1.xmirror.xu2_3.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let ref2_mirror_v = @m.xdut.xseg2.xmirror.xu2_2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg2.xmirror.xu2_2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let ref2_cascode_v = @m.xdut.xseg2.xmirror.xu2_2.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg2.xmirror.xu2_2.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let bit6_mirror_v = @m.xdut.xseg2.xmirror.xu1_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg2.xmirror.xu1_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let bit6_cascode_v = @m.xdut.xseg2.xmirror.xu1_3.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xseg2.xmirror.xu1_3.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print ref1_mirror_v ref1_cascode_v bit0_mirror_v bit0_cascode_v ref2_mirror_v ref2_cascode_v bit6_mirror_v bit6_cascode_v
.endc
.end
