power-on reset, supply from 0 to 3.0 V in trise, held, then down to 2.0 V at the same slope
xdut vdd 0 rst rst_n tile_por
.param hold = {max(30u, trise / 10)}
.param top_end = {trise + hold}
.param fall_end = {top_end + trise / 3}
.param stop = {fall_end + max(10u, trise / 20)}
vsupply vdd 0 pwl(0 0 {trise} 3.0 {top_end} 3.0 {fall_end} 2.0 {stop} 2.0)

* stand-ins for the reset inputs of the latches that rst and rst_n clear
crst rst 0 10f
crst_n rst_n 0 10f

* at least 1000 steps over the rise, and 20 ns at the fastest; on the slow ramp a step of half this moves
* the thresholds by less than 1 mV
.tran {max(trise / 1000, 20n)} {stop} 0 {max(trise / 1000, 20n)}
.control
run
wrdata ramp.dat v(vdd) v(rst) v(rst_n)
.endc
.end
