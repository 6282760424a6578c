power-on reset, reference against the divider tap on a slow supply ramp
${header}
${cells}
xdut vdd 0 rst rst_n tile_por
vsupply vdd 0 pwl(0 0 300u 3.3)

* the comparator's inputs are gates, so the tap and the reference cross where the block trips
* every node starts at 0 V with the supply, since an operating point at 0 V converged on a tap below vss
* at fs, 125 C
.tran 0.2u 300u 0 0.2u uic
.control
run
meas tran crossing when v(xdut.tap)=v(xdut.reference) cross=last
meas tran threshold find v(vdd) at=$$&crossing
meas tran reference find v(xdut.reference) at=$$&crossing
.endc
.end
