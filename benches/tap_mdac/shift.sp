tap multiplier, operating point of the bias pfet of each segment at full scale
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

* x = 0, s = 0
vx0 x0 0 0
vx1 x1 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 0
vx5 x5 0 0
vx6 x6 0 0
vs s 0 0

* the model reports a pfet's vds, vgs and vth as source-referred magnitudes
.control
op
let s1_vds = @m.xdut.xseg1.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]
let s1_vgs = @m.xdut.xseg1.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let s1_vth = @m.xdut.xseg1.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth]
let s1_vdsat = @m.xdut.xseg1.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let s1_vov = s1_vgs - s1_vth
let s1_triode_v = s1_vov - s1_vds
let s2_vds = @m.xdut.xseg2.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]
let s2_vgs = @m.xdut.xseg2.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let s2_vth = @m.xdut.xseg2.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth]
let s2_vdsat = @m.xdut.xseg2.xshift.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let s2_vov = s2_vgs - s2_vth
let s2_triode_v = s2_vov - s2_vds
print s1_vds s1_vgs s1_vth s1_vov s1_vdsat s1_triode_v
print s2_vds s2_vgs s2_vth s2_vov s2_vdsat s2_triode_v
.endc
.end
