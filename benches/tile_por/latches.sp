sign latch and clocked register bit written, held and cleared, and the biased latch's power-up
vsupply vdd 0 {vdd}

* the latch is cleared, writes and holds 1, writes and holds 0, writes 1 and is cleared by rst, and
* then sees rst while load is high and d is 1
xlatch ld lload lrst lq lqn vdd 0 tile_sign_latch
vld ld 0 pwl(0 0 0.4u 0 0.401u {vdd} 0.8u {vdd} 0.801u 0 2.6u 0 2.601u {vdd})
vlload lload 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.7u {vdd} 0.701u 0 2.0u 0 2.001u {vdd} 2.2u {vdd} 2.201u 0
+ 3.5u 0 3.501u {vdd} 3.7u {vdd} 3.701u 0 5.5u 0 5.501u {vdd} 6.5u {vdd} 6.501u 0)
vlrst lrst 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 4.5u 0 4.501u {vdd} 4.7u {vdd} 4.701u 0
+ 5.8u 0 5.801u {vdd} 6.2u {vdd} 6.201u 0)
clq lq 0 5f

* biased latches with d = load = 0 and 100 fF from qn to vss, on supplies rising from 0 V in 1 us and
* in 1 ms. rst is 0 for the first of each pair and follows the supply for the second until its release
* at 10 us or 1.2 ms
vfast fast 0 pwl(0 0 1u {vdd})
vslow slow 0 pwl(0 0 1m {vdd})
vfastrst fastrst 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0)
vslowrst slowrst 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.2001m 0)
xbiasfast 0 0 0 bfq bfqn fast 0 tile_sign_latch
cbfqn bfqn 0 100f
xclearfast 0 0 fastrst cfq cfqn fast 0 tile_sign_latch
ccfqn cfqn 0 100f
xbiasslow 0 0 0 bsq bsqn slow 0 tile_sign_latch
cbsqn bsqn 0 100f
xclearslow 0 0 slowrst csq csqn slow 0 tile_sign_latch
ccsqn csqn 0 100f

* the register bit is cleared, captures 1 on the edge at 0.5 us and holds it with clk low until
* 1.5005 ms, captures 0, captures 1 while d falls during the high phase, is cleared by rst_n, and
* captures 0 over 0
xreg rd rclk rrst_n rq vdd 0 tile_register_bit
vrd rd 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.8u {vdd} 0.801u 0 1504u 0 1504.001u {vdd} 1505.5u {vdd} 1505.501u 0)
vrclk rclk 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.7u {vdd} 0.701u 0 1502u 0 1502.001u {vdd} 1502.2u {vdd}
+ 1502.201u 0 1505u 0 1505.001u {vdd} 1507u {vdd} 1507.001u 0 1509u 0 1509.001u {vdd} 1509.2u {vdd} 1509.201u 0)
vrrst_n rrst_n 0 pwl(0 0 0.2u 0 0.201u {vdd} 1508u {vdd} 1508.001u 0 1508.2u 0 1508.201u {vdd})
crq rq 0 5f

* a second register bit holds 0 with clk low from its edge at 0.5 us
xzero 0 rclk rrst_n zq vdd 0 tile_register_bit
czq zq 0 5f

* gear integration, since the trapezoidal rule leaves some 40 mV of numerical ringing on qn after an edge
.option method=gear
.tran 1n 1510u 0 0.5u
.control
run
meas tran supply find v(vdd) at=1u
let half = supply / 2

* sign latch, delays from the edge of load or rst to q crossing half the supply
meas tran latch_clear0_v find v(lq) at=0.35u
meas tran latch_write1_v find v(lq) at=1.0u
meas tran latch_hold1_v find v(lq) at=1.9u
meas tran latch_write0_v find v(lq) at=2.5u
meas tran latch_hold0_v find v(lq) at=3.4u
meas tran latch_write1_again_v find v(lq) at=4.4u
meas tran latch_clear_v find v(lq) at=5.0u
meas tran latch_rst_over_load_v find v(lq) at=6.15u
meas tran latch_after_rst_v find v(lq) at=6.45u
meas tran latch_qn_v find v(lqn) at=6.45u
meas tran latch_load_q trig v(lload) val=$&half rise=1 td=0.45u targ v(lq) val=$&half rise=1 td=0.45u
meas tran latch_rst_q trig v(lrst) val=$&half rise=1 td=4.4u targ v(lq) val=$&half fall=1 td=4.4u
let latch_load_q_ns = latch_load_q * 1e9
let latch_rst_q_ns = latch_rst_q * 1e9

* biased power-up
meas tran bias_fast_q_v find v(bfq) at=10u
meas tran clear_fast_q_v find v(cfq) at=10u
meas tran clear_fast_released_q_v find v(cfq) at=20u
meas tran bias_slow_q_v find v(bsq) at=1.2m
meas tran clear_slow_q_v find v(csq) at=1.2m
meas tran clear_slow_released_q_v find v(csq) at=1.3m

* register bit
meas tran reg_clear0_v find v(rq) at=0.45u
meas tran reg_capture1_v find v(rq) at=1.0u
meas tran reg_hold1_v find v(rq) at=1501.9u
meas tran reg_capture0_v find v(rq) at=1503u
meas tran reg_edge_only_v find v(rq) at=1506.5u
meas tran reg_clear_v find v(rq) at=1508.15u
meas tran reg_glitch_v max v(rq) from=1509u to=1509.5u
meas tran reg_zero_hold_v find v(zq) at=1501.9u
meas tran reg_clk_q1 trig v(rclk) val=$&half rise=1 td=0.45u targ v(rq) val=$&half rise=1 td=0.45u
meas tran reg_clk_q0 trig v(rclk) val=$&half rise=1 td=1501.9u targ v(rq) val=$&half fall=1 td=1501.9u
meas tran reg_rst_q trig v(rrst_n) val=$&half fall=1 td=1507.9u targ v(rq) val=$&half fall=1 td=1507.9u
let reg_clk_q1_ns = reg_clk_q1 * 1e9
let reg_clk_q0_ns = reg_clk_q0 * 1e9
let reg_rst_q_ns = reg_rst_q * 1e9

* each state read against a third of the supply from its rail
let low = supply / 3
let high = supply * 2 / 3
let latch_pass = latch_clear0_v lt low and latch_write1_v gt high and latch_hold1_v gt high and latch_write0_v lt low
let latch_pass = latch_pass and latch_hold0_v lt low and latch_write1_again_v gt high and latch_clear_v lt low
let latch_pass = latch_pass and latch_rst_over_load_v lt low and latch_after_rst_v gt high and latch_qn_v lt low
let powerup_pass = bias_fast_q_v gt high and bias_slow_q_v gt high and clear_fast_q_v lt low
let powerup_pass = powerup_pass and clear_slow_q_v lt low and clear_fast_released_q_v lt low and clear_slow_released_q_v lt low
let register_pass = reg_clear0_v lt low and reg_capture1_v gt high and reg_hold1_v gt high and reg_capture0_v lt low
let register_pass = register_pass and reg_edge_only_v gt high and reg_clear_v lt low and reg_glitch_v lt low
let register_pass = register_pass and reg_zero_hold_v lt low
print latch_pass powerup_pass register_pass
print latch_load_q_ns latch_rst_q_ns reg_clk_q1_ns reg_clk_q0_ns reg_rst_q_ns
.endc
.end
