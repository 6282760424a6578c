power-on reset, supply current once released, the supply ramped to vdd and held
xdut vdd 0 rst rst_n tile_por
vsupply vdd 0 pwl(0 0 50u {vdd})
crst rst 0 10f
crst_n rst_n 0 10f

* the current is averaged over the last 20 us, long after the reference and the timer have settled
.tran 0.5u 150u 0 0.5u uic
.control
run
meas tran supply avg i(vsupply) from=130u to=150u
meas tran rst_end find v(rst) at=150u
meas tran supply_end find v(vdd) at=150u
let iq_ua = -supply * 1e6
let released = rst_end lt 0.1 * supply_end
print iq_ua released
.endc
.end
