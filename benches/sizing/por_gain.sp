power-on reset, the reference's change per volt of threshold offset on the single pair device
${header}
${cells}
xdut vdd 0 rst rst_n tile_por
vsupply vdd 0 pwl(0 0 200u ${supply} 300u ${supply})

.save v(xdut.reference)
* a step of 1 us let the start-up kick leave the divider tap below vss, a state that a finer step never reaches
.tran 0.1u 300u 0 0.1u uic
.control
alter @m.xdut.xpair1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = ${offset}
run
meas tran reference_up find v(xdut.reference) at=290u
alter @m.xdut.xpair1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = -${offset}
run
meas tran reference_down find v(xdut.reference) at=290u
.endc
.end
