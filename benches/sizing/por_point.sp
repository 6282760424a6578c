power-on reset, operating point of the reference and the comparator near the rising threshold
${header}
${cells}
xdut vdd 0 rst rst_n tile_por
vsupply vdd 0 pwl(0 0 200u ${supply} 300u ${supply})

.save v(vdd) v(xdut.reference) v(xdut.mirror) v(xdut.pair_source) v(xdut.top) v(xdut.tap)
.save @m.xdut.xpair1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpair1.msky130_fd_pr__pfet_g5v0d10v5[gm]
.save @m.xdut.xmirror_a1_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpair2_1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xpair2_1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xdut.xpair2_1.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
.save @m.xdut.xinput_p.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xdut.xload_p.msky130_fd_pr__pfet_g5v0d10v5[gm]
* a step of 1 us let the start-up kick leave the divider tap below vss, a state that a finer step never reaches
.tran 0.1u 300u 0 0.1u uic
.control
run
let pair_drop = v(vdd) - v(xdut.pair_source)
let ptat_drop = v(xdut.reference) - v(xdut.mirror)
let diode_drop = v(vdd) - v(xdut.top)
meas tran pair_drop find pair_drop at=290u
meas tran ptat_drop find ptat_drop at=290u
meas tran diode_drop find diode_drop at=290u
meas tran reference find v(xdut.reference) at=290u
meas tran pair_current find @m.xdut.xpair1.msky130_fd_pr__pfet_g5v0d10v5[id] at=290u
meas tran pair_gm find @m.xdut.xpair1.msky130_fd_pr__pfet_g5v0d10v5[gm] at=290u
meas tran output_current find @m.xdut.xpair2_1.msky130_fd_pr__pfet_g5v0d10v5[id] at=290u
meas tran output_gm find @m.xdut.xpair2_1.msky130_fd_pr__pfet_g5v0d10v5[gm] at=290u
meas tran output_gmb find @m.xdut.xpair2_1.msky130_fd_pr__pfet_g5v0d10v5[gmbs] at=290u
meas tran mirror_current find @m.xdut.xmirror_a1_1.msky130_fd_pr__nfet_g5v0d10v5[id] at=290u
meas tran input_gm find @m.xdut.xinput_p.msky130_fd_pr__nfet_g5v0d10v5[gm] at=290u
meas tran load_gm find @m.xdut.xload_p.msky130_fd_pr__pfet_g5v0d10v5[gm] at=290u
.endc
.end
