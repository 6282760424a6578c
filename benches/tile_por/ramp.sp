power-on reset clearing a sign latch and a register bit, supply rising to 3.0 V in trise with dips to 2.0 V and 1.0 V
xdut vdd 0 rst rst_n tile_por

* a sign latch cleared by rst, a second one that the bench biases to power up at 1, and a register
* bit cleared by rst_n
xlatch d load rst latch_q latch_qn vdd 0 tile_sign_latch
xbiased 0 0 rst biased_q biased_qn vdd 0 tile_sign_latch
cbias biased_qn 0 100f
xbit d clk rst_n bit_q vdd 0 tile_register_bit

* supply: the rise, a plateau, a dip to 2.0 V held 20 us, a plateau, a dip to 1.0 V held 20 us and a
* last plateau; every edge at the slope of the rise
.param plateau = 30u
.param low = 20u
.param top1 = {trise}
.param dip1 = {top1 + plateau}
.param bottom1 = {dip1 + trise / 3}
.param rise1 = {bottom1 + low}
.param top2 = {rise1 + trise / 3}
.param dip2 = {top2 + plateau}
.param bottom2 = {dip2 + 2 * trise / 3}
.param rise2 = {bottom2 + low}
.param top3 = {rise2 + 2 * trise / 3}
.param stop = {top3 + plateau}
vsupply vdd 0 pwl(0 0 {top1} 3.0 {dip1} 3.0 {bottom1} 2.0 {rise1} 2.0 {top2} 3.0 {dip2} 3.0 {bottom2} 1.0
+ {rise2} 1.0 {top3} 3.0 {stop} 3.0)

* the latch and the bit are written with 1 late in each of the first two plateaus: d high, one load
* pulse and one clock pulse, then d low again with load and clk idle. Each edge takes 1 ns, since over an
* edge of 100 ns both transmission gates of the latch conduct in part for as long as a long step
.param set1 = {dip1 - 8u}
.param set2 = {dip2 - 8u}
vd d 0 pwl(0 0 {set1} 0 {set1 + 1n} 3.0 {set1 + 6u} 3.0 {set1 + 6u + 1n} 0 {set2} 0 {set2 + 1n} 3.0
+ {set2 + 6u} 3.0 {set2 + 6u + 1n} 0)
vload load 0 pwl(0 0 {set1 + 1u} 0 {set1 + 1u + 1n} 3.0 {set1 + 3u} 3.0 {set1 + 3u + 1n} 0 {set2 + 1u} 0
+ {set2 + 1u + 1n} 3.0 {set2 + 3u} 3.0 {set2 + 3u + 1n} 0)
vclk clk 0 pwl(0 0 {set1 + 2u} 0 {set1 + 2u + 1n} 3.0 {set1 + 4u} 3.0 {set1 + 4u + 1n} 0 {set2 + 2u} 0
+ {set2 + 2u + 1n} 3.0 {set2 + 4u} 3.0 {set2 + 4u + 1n} 0)

* at least 1000 steps over the slow rise and 100 ns on the fast one. At these steps plain trapezoidal
* integration rang from step to step on the output stage at low supply, and damping it with xmu let one
* long step across a fast edge flip the sign latch as load fell, or the register bit as rst_n rose. A
* tight truncation error keeps such steps short: at trtol = 2 the register bit still flipped at the
* release after a dip at ff, -40 C and fs, 125 C on the 1 ms rise; at trtol = 1 it held 0 at both, as
* it did at ff, -40 C at 2000 and 5000 steps over the rise. Every node starts at 0 V with the supply,
* since an operating point at 0 V converged on a divider tap below vss at fs, 125 C
.option xmu=0.4 trtol=1
.tran {max(trise / 1000, 100n)} {stop} 0 {max(trise / 1000, 100n)} uic
.control
run
wrdata ramp.dat v(vdd) v(rst) v(rst_n) v(latch_q) v(biased_q) v(bit_q) v(load) v(clk)
.endc
.end
