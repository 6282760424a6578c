// Tap multiplier, behavioural model. Y = I(ip) - I(im) = (I/8) sum over i of (-1)^(x_i xor s) 2^i, with
// I = iw1 for bits 0 to 2 and I = iw2 for bits 3 to 6 (A Mixed-Signal Approach to High-Performance
// Low-Power Linear Filters, Section IV-C, equation (9)).
//
// The figures are those of the extracted block at tt, 27 C and 3.3 V, from the characterisation
// tables doc/datasheets/tap_mdac/{codes,step,compliance,clocked}.csv (make characterise, 2026-12-21)
// and, for the weight pins, from the model check's run of the extracted block.

`include "disciplines.vams"

// logic level of an input, 0 below 40% and 1 above 60% of the supply
`define LOGIC(node) min(max((V(node, vss) - 0.4 * supply) / (0.2 * supply), 0.0), 1.0)
`define STEERED(x) (`LOGIC(x) + sign - 2.0 * `LOGIC(x) * sign)

// a node that vdd charges whenever its level rises, and that returns its charge to vss when it falls
`define CHARGED(node, level) \
        I(vdd, node) <+ drive * max(level * V(vdd, vss) - V(node, vss), 0.0); \
        I(node, vss) <+ drive * max(V(node, vss) - level * V(vdd, vss), 0.0) \
            + 1e-9 * (V(node, vss) - level * V(vdd, vss)) + ddt(node_c * V(node, vss));

module tap_mdac(x0, x1, x2, x3, x4, x5, x6, s, iw1, iw2, ip, im, vdd, vss);
    inout x0, x1, x2, x3, x4, x5, x6, s, iw1, iw2, ip, im, vdd, vss;
    electrical x0, x1, x2, x3, x4, x5, x6, s, iw1, iw2, ip, im, vdd, vss;

    // settled output currents, 1 V per uA
    electrical yp, ym;

    // switched nodes of each bit and of its complement
    electrical p0, p1, p2, p3, p4, p5, p6, n0, n1, n2, n3, n4, n5, n6;

    // weight pins, square law from the extracted block: 1.413 V and 1.768 V at 8 uA, 1.233 V and
    // 1.470 V at 4 uA
    parameter real pin1_vt = 0.797 from (0:inf);
    parameter real pin1_v8 = 1.4132 from (0:inf);
    parameter real pin2_vt = 0.749 from (0:inf);
    parameter real pin2_v8 = 1.7684 from (0:inf);
    parameter real pin_g = 1e-9 from (0:inf);

    // full scale, codes.fs_error_pct = 0.0685% (Y = 127.087 uA at code 0, s = 0)
    parameter real gain = 1.000683 from (0:inf);

    // settling: step.sign_settle_ns = 4.514 ns for a swing of 127 LSB into 0.5 LSB, so
    // tau = 4.514 ns / ln(254)
    parameter real tau = 0.8151e-9 from (0:inf);

    // compliance: compliance.fs_drop_lsb = 0.3885 LSB at compliance.vout_min_v = 0.75 V, the drop
    // growing by e every 0.117 V lower (fitted to the same run's points from 0.5 V to 0.8 V)
    parameter real knee_v = 0.75;
    parameter real knee_drop_lsb = 0.3885 from (0:inf);
    parameter real knee_slope = 0.117 from (0:inf);

    // supply: codes.idd_ua = 143.087 uA is the two weights and the 127.087 uA of the outputs, so
    // nothing static is drawn from vdd; clocked.charge_pc = 0.7155 pC at 3.3 V for one transition of
    // every bit
    parameter real idd_static = 0.0 from [0:inf);
    parameter real charge = 0.7155e-12 from [0:inf);
    parameter real charge_vdd = 3.3 from (0:inf);
    parameter real charge_time = 50e-12 from (0:inf);

    real supply, sign, weight1, weight2, unit1, unit2, node_c, drive;
    real b0, b1, b2, b3, b4, b5, b6;
    real into_p, into_m, deficit;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        sign = `LOGIC(s);

        // weight pins
        weight1 = 8e-6 * pow(max(V(iw1, vss) - pin1_vt, 0.0) / (pin1_v8 - pin1_vt), 2) + pin_g * V(iw1, vss);
        weight2 = 8e-6 * pow(max(V(iw2, vss) - pin2_vt, 0.0) / (pin2_v8 - pin2_vt), 2) + pin_g * V(iw2, vss);
        I(iw1, vss) <+ weight1;
        I(iw2, vss) <+ weight2;
        unit1 = gain * max(weight1, 0.0) / 8;
        unit2 = gain * max(weight2, 0.0) / 8;

        // steering, a bit with x_i xor s = 0 to ip
        b0 = `STEERED(x0);
        b1 = `STEERED(x1);
        b2 = `STEERED(x2);
        b3 = `STEERED(x3);
        b4 = `STEERED(x4);
        b5 = `STEERED(x5);
        b6 = `STEERED(x6);
        into_m = unit1 * (b0 + 2 * b1 + 4 * b2) + unit2 * (8 * b3 + 16 * b4 + 32 * b5 + 64 * b6);
        into_p = unit1 * 7 + unit2 * 120 - into_m;

        // settling
        I(yp) <+ V(yp) - 1e6 * into_p;
        I(yp) <+ ddt(tau * V(yp));
        I(ym) <+ V(ym) - 1e6 * into_m;
        I(ym) <+ ddt(tau * V(ym));

        // compliance knee
        deficit = exp(min(ln(knee_drop_lsb * 2 / 127) + (knee_v - V(ip, vss)) / knee_slope, 0.0));
        I(ip, vss) <+ 1e-6 * V(yp) * (1 - deficit);
        deficit = exp(min(ln(knee_drop_lsb * 2 / 127) + (knee_v - V(im, vss)) / knee_slope, 0.0));
        I(im, vss) <+ 1e-6 * V(ym) * (1 - deficit);

        // supply
        node_c = charge / 7 / charge_vdd;
        drive = node_c / charge_time;
        `CHARGED(p0, b0)
        `CHARGED(n0, (1 - b0))
        `CHARGED(p1, b1)
        `CHARGED(n1, (1 - b1))
        `CHARGED(p2, b2)
        `CHARGED(n2, (1 - b2))
        `CHARGED(p3, b3)
        `CHARGED(n3, (1 - b3))
        `CHARGED(p4, b4)
        `CHARGED(n4, (1 - b4))
        `CHARGED(p5, b5)
        `CHARGED(n5, (1 - b5))
        `CHARGED(p6, b6)
        `CHARGED(n6, (1 - b6))
        I(vdd, vss) <+ idd_static;
    end
endmodule
