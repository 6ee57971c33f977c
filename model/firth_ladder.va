// Behavioural model of firth-ladder: the array as its conductance network, the buffer as its static transfer, pole, slew and power-down.
`include "disciplines.vams"

// Select on (1) or off (0), smooth so that the Newton solver sees a derivative
`define ON(v) (0.5 + 0.5 * tanh(40.0 * ((v) - vth)))

// One half: its conductance to vrefp when selected, to vrefn when not
`define HALF(select, node, gp, gn) \
        I(vp, node) <+ (gp) * `ON(V(select, vss)) * V(vp, node); \
        I(vn, node) <+ (gn) * (1.0 - `ON(V(select, vss))) * V(vn, node);

// Nominal values for R_U = 160 kOhm: a segment half is R_U, a leg half 2 R_U, a series element R_U / 2,
// the termination R_U
`define CONDUCTANCE(name, value) parameter real name = value from (0:inf);

module firth_ladder(
    seg_a1, seg_a2, seg_a3, seg_a4, seg_a5, seg_a6, seg_a7, seg_a8, seg_a9, seg_a10, seg_a11, seg_a12,
    seg_a13, seg_a14, seg_a15, seg_b1, seg_b2, seg_b3, seg_b4, seg_b5, seg_b6, seg_b7, seg_b8, seg_b9,
    seg_b10, seg_b11, seg_b12, seg_b13, seg_b14, seg_b15, bit_a0, bit_a1, bit_a2, bit_a3, bit_a4, bit_a5,
    bit_b0, bit_b1, bit_b2, bit_b3, bit_b4, bit_b5,
    vrefp, vrefn, on, hiz, out, vss);

    inout seg_a1, seg_a2, seg_a3, seg_a4, seg_a5, seg_a6, seg_a7, seg_a8, seg_a9, seg_a10, seg_a11, seg_a12,
    seg_a13, seg_a14, seg_a15, seg_b1, seg_b2, seg_b3, seg_b4, seg_b5, seg_b6, seg_b7, seg_b8, seg_b9,
    seg_b10, seg_b11, seg_b12, seg_b13, seg_b14, seg_b15, bit_a0, bit_a1, bit_a2, bit_a3, bit_a4, bit_a5,
    bit_b0, bit_b1, bit_b2, bit_b3, bit_b4, bit_b5;
    inout vrefp, vrefn, on, hiz, out, vss;
    electrical seg_a1, seg_a2, seg_a3, seg_a4, seg_a5, seg_a6, seg_a7, seg_a8, seg_a9, seg_a10, seg_a11, seg_a12,
    seg_a13, seg_a14, seg_a15, seg_b1, seg_b2, seg_b3, seg_b4, seg_b5, seg_b6, seg_b7, seg_b8, seg_b9,
    seg_b10, seg_b11, seg_b12, seg_b13, seg_b14, seg_b15, bit_a0, bit_a1, bit_a2, bit_a3, bit_a4, bit_a5,
    bit_b0, bit_b1, bit_b2, bit_b3, bit_b4, bit_b5;
    electrical vrefp, vrefn, on, hiz, out, vss;
    electrical vp, vn, sum, lad0, lad1, lad2, lad3, lad4, held, ramp;

    // ARRAY
    `CONDUCTANCE(gp_seg_a1, 6.25e-6) `CONDUCTANCE(gn_seg_a1, 6.25e-6)
    `CONDUCTANCE(gp_seg_a2, 6.25e-6) `CONDUCTANCE(gn_seg_a2, 6.25e-6)
    `CONDUCTANCE(gp_seg_a3, 6.25e-6) `CONDUCTANCE(gn_seg_a3, 6.25e-6)
    `CONDUCTANCE(gp_seg_a4, 6.25e-6) `CONDUCTANCE(gn_seg_a4, 6.25e-6)
    `CONDUCTANCE(gp_seg_a5, 6.25e-6) `CONDUCTANCE(gn_seg_a5, 6.25e-6)
    `CONDUCTANCE(gp_seg_a6, 6.25e-6) `CONDUCTANCE(gn_seg_a6, 6.25e-6)
    `CONDUCTANCE(gp_seg_a7, 6.25e-6) `CONDUCTANCE(gn_seg_a7, 6.25e-6)
    `CONDUCTANCE(gp_seg_a8, 6.25e-6) `CONDUCTANCE(gn_seg_a8, 6.25e-6)
    `CONDUCTANCE(gp_seg_a9, 6.25e-6) `CONDUCTANCE(gn_seg_a9, 6.25e-6)
    `CONDUCTANCE(gp_seg_a10, 6.25e-6) `CONDUCTANCE(gn_seg_a10, 6.25e-6)
    `CONDUCTANCE(gp_seg_a11, 6.25e-6) `CONDUCTANCE(gn_seg_a11, 6.25e-6)
    `CONDUCTANCE(gp_seg_a12, 6.25e-6) `CONDUCTANCE(gn_seg_a12, 6.25e-6)
    `CONDUCTANCE(gp_seg_a13, 6.25e-6) `CONDUCTANCE(gn_seg_a13, 6.25e-6)
    `CONDUCTANCE(gp_seg_a14, 6.25e-6) `CONDUCTANCE(gn_seg_a14, 6.25e-6)
    `CONDUCTANCE(gp_seg_a15, 6.25e-6) `CONDUCTANCE(gn_seg_a15, 6.25e-6)
    `CONDUCTANCE(gp_seg_b1, 6.25e-6) `CONDUCTANCE(gn_seg_b1, 6.25e-6)
    `CONDUCTANCE(gp_seg_b2, 6.25e-6) `CONDUCTANCE(gn_seg_b2, 6.25e-6)
    `CONDUCTANCE(gp_seg_b3, 6.25e-6) `CONDUCTANCE(gn_seg_b3, 6.25e-6)
    `CONDUCTANCE(gp_seg_b4, 6.25e-6) `CONDUCTANCE(gn_seg_b4, 6.25e-6)
    `CONDUCTANCE(gp_seg_b5, 6.25e-6) `CONDUCTANCE(gn_seg_b5, 6.25e-6)
    `CONDUCTANCE(gp_seg_b6, 6.25e-6) `CONDUCTANCE(gn_seg_b6, 6.25e-6)
    `CONDUCTANCE(gp_seg_b7, 6.25e-6) `CONDUCTANCE(gn_seg_b7, 6.25e-6)
    `CONDUCTANCE(gp_seg_b8, 6.25e-6) `CONDUCTANCE(gn_seg_b8, 6.25e-6)
    `CONDUCTANCE(gp_seg_b9, 6.25e-6) `CONDUCTANCE(gn_seg_b9, 6.25e-6)
    `CONDUCTANCE(gp_seg_b10, 6.25e-6) `CONDUCTANCE(gn_seg_b10, 6.25e-6)
    `CONDUCTANCE(gp_seg_b11, 6.25e-6) `CONDUCTANCE(gn_seg_b11, 6.25e-6)
    `CONDUCTANCE(gp_seg_b12, 6.25e-6) `CONDUCTANCE(gn_seg_b12, 6.25e-6)
    `CONDUCTANCE(gp_seg_b13, 6.25e-6) `CONDUCTANCE(gn_seg_b13, 6.25e-6)
    `CONDUCTANCE(gp_seg_b14, 6.25e-6) `CONDUCTANCE(gn_seg_b14, 6.25e-6)
    `CONDUCTANCE(gp_seg_b15, 6.25e-6) `CONDUCTANCE(gn_seg_b15, 6.25e-6)
    `CONDUCTANCE(gp_bit_a0, 3.125e-6) `CONDUCTANCE(gn_bit_a0, 3.125e-6)
    `CONDUCTANCE(gp_bit_a1, 3.125e-6) `CONDUCTANCE(gn_bit_a1, 3.125e-6)
    `CONDUCTANCE(gp_bit_a2, 3.125e-6) `CONDUCTANCE(gn_bit_a2, 3.125e-6)
    `CONDUCTANCE(gp_bit_a3, 3.125e-6) `CONDUCTANCE(gn_bit_a3, 3.125e-6)
    `CONDUCTANCE(gp_bit_a4, 3.125e-6) `CONDUCTANCE(gn_bit_a4, 3.125e-6)
    `CONDUCTANCE(gp_bit_a5, 3.125e-6) `CONDUCTANCE(gn_bit_a5, 3.125e-6)
    `CONDUCTANCE(gp_bit_b0, 3.125e-6) `CONDUCTANCE(gn_bit_b0, 3.125e-6)
    `CONDUCTANCE(gp_bit_b1, 3.125e-6) `CONDUCTANCE(gn_bit_b1, 3.125e-6)
    `CONDUCTANCE(gp_bit_b2, 3.125e-6) `CONDUCTANCE(gn_bit_b2, 3.125e-6)
    `CONDUCTANCE(gp_bit_b3, 3.125e-6) `CONDUCTANCE(gn_bit_b3, 3.125e-6)
    `CONDUCTANCE(gp_bit_b4, 3.125e-6) `CONDUCTANCE(gn_bit_b4, 3.125e-6)
    `CONDUCTANCE(gp_bit_b5, 3.125e-6) `CONDUCTANCE(gn_bit_b5, 3.125e-6)
    `CONDUCTANCE(g_series0, 12.5e-6)
    `CONDUCTANCE(g_series1, 12.5e-6)
    `CONDUCTANCE(g_series2, 12.5e-6)
    `CONDUCTANCE(g_series3, 12.5e-6)
    `CONDUCTANCE(g_series4, 12.5e-6)
    `CONDUCTANCE(g_term, 6.25e-6)
    // The extracted array has no wire resistance, so its own series resistance to each reference pin is near zero.
    // The source resistance of the references belongs to the deck around the model.
    parameter real r_refp = 1e-3 from (0:inf);
    parameter real r_refn = 1e-3 from (0:inf);
    parameter real vth = 0.9;                       // threshold of the selects, on and hiz

    // BUFFER
    parameter real offset = 0.0;
    parameter real gain = 2.0;
    parameter real cubic = 0.0;                     // per V^3 of input about vmid
    parameter real vmid = 0.4;
    parameter real tau = 100e-9 from (0:inf);       // closed-loop pole
    parameter real slew_rate = 2e6 from (0:inf);    // V/s
    // Not fitted. The gain and offset are fitted with the bench's load of 10 kOhm and 20 pF, so they hold for it.
    parameter real r_out = 1e-3 from (0:inf);       // closed loop, so near zero
    parameter real t_wake = 0.0 from [0:inf);       // on's rise to the start of the slew

    // OFF STATES
    // r_hold is fitted, and stands for the output switch in parallel with the feedback divider. r_hiz is not
    // fitted. It stands for the pin's leakage as one resistance to vss, at the bound of 1 uA at 1.8 V.
    parameter real r_hold = 200.0 from (0:inf);
    parameter real r_hiz = 1.8e6 from (0:inf);

    real target, ramp_tau, threshold, enabled, awake, floating, g_asleep;

    analog begin
        // REFERENCES
        I(vrefp, vp) <+ V(vrefp, vp) / r_refp;
        I(vrefn, vn) <+ V(vrefn, vn) / r_refn;

        // UNARY SEGMENTS
        `HALF(seg_a1, sum, gp_seg_a1, gn_seg_a1)
        `HALF(seg_a2, sum, gp_seg_a2, gn_seg_a2)
        `HALF(seg_a3, sum, gp_seg_a3, gn_seg_a3)
        `HALF(seg_a4, sum, gp_seg_a4, gn_seg_a4)
        `HALF(seg_a5, sum, gp_seg_a5, gn_seg_a5)
        `HALF(seg_a6, sum, gp_seg_a6, gn_seg_a6)
        `HALF(seg_a7, sum, gp_seg_a7, gn_seg_a7)
        `HALF(seg_a8, sum, gp_seg_a8, gn_seg_a8)
        `HALF(seg_a9, sum, gp_seg_a9, gn_seg_a9)
        `HALF(seg_a10, sum, gp_seg_a10, gn_seg_a10)
        `HALF(seg_a11, sum, gp_seg_a11, gn_seg_a11)
        `HALF(seg_a12, sum, gp_seg_a12, gn_seg_a12)
        `HALF(seg_a13, sum, gp_seg_a13, gn_seg_a13)
        `HALF(seg_a14, sum, gp_seg_a14, gn_seg_a14)
        `HALF(seg_a15, sum, gp_seg_a15, gn_seg_a15)
        `HALF(seg_b1, sum, gp_seg_b1, gn_seg_b1)
        `HALF(seg_b2, sum, gp_seg_b2, gn_seg_b2)
        `HALF(seg_b3, sum, gp_seg_b3, gn_seg_b3)
        `HALF(seg_b4, sum, gp_seg_b4, gn_seg_b4)
        `HALF(seg_b5, sum, gp_seg_b5, gn_seg_b5)
        `HALF(seg_b6, sum, gp_seg_b6, gn_seg_b6)
        `HALF(seg_b7, sum, gp_seg_b7, gn_seg_b7)
        `HALF(seg_b8, sum, gp_seg_b8, gn_seg_b8)
        `HALF(seg_b9, sum, gp_seg_b9, gn_seg_b9)
        `HALF(seg_b10, sum, gp_seg_b10, gn_seg_b10)
        `HALF(seg_b11, sum, gp_seg_b11, gn_seg_b11)
        `HALF(seg_b12, sum, gp_seg_b12, gn_seg_b12)
        `HALF(seg_b13, sum, gp_seg_b13, gn_seg_b13)
        `HALF(seg_b14, sum, gp_seg_b14, gn_seg_b14)
        `HALF(seg_b15, sum, gp_seg_b15, gn_seg_b15)

        // LADDER
        `HALF(bit_a0, lad0, gp_bit_a0, gn_bit_a0)
        `HALF(bit_a1, lad1, gp_bit_a1, gn_bit_a1)
        `HALF(bit_a2, lad2, gp_bit_a2, gn_bit_a2)
        `HALF(bit_a3, lad3, gp_bit_a3, gn_bit_a3)
        `HALF(bit_a4, lad4, gp_bit_a4, gn_bit_a4)
        `HALF(bit_a5, sum, gp_bit_a5, gn_bit_a5)
        `HALF(bit_b0, lad0, gp_bit_b0, gn_bit_b0)
        `HALF(bit_b1, lad1, gp_bit_b1, gn_bit_b1)
        `HALF(bit_b2, lad2, gp_bit_b2, gn_bit_b2)
        `HALF(bit_b3, lad3, gp_bit_b3, gn_bit_b3)
        `HALF(bit_b4, lad4, gp_bit_b4, gn_bit_b4)
        `HALF(bit_b5, sum, gp_bit_b5, gn_bit_b5)
        I(lad1, lad0) <+ g_series0 * V(lad1, lad0);
        I(lad2, lad1) <+ g_series1 * V(lad2, lad1);
        I(lad3, lad2) <+ g_series2 * V(lad3, lad2);
        I(lad4, lad3) <+ g_series3 * V(lad4, lad3);
        I(sum, lad4) <+ g_series4 * V(sum, lad4);
        I(vn, lad0) <+ g_term * V(vn, lad0);

        // WAKE-UP
        // The ramp node charges towards 1 V with ramp_tau while on is high and is cleared within 10 ns while it
        // is low. The buffer wakes where the ramp passes the level it reaches t_wake after on's rise, so that the
        // delay needs no event function. Its currents are scaled by 1 pF.
        ramp_tau = max(t_wake, 1e-6);
        threshold = 1.0 - exp(-t_wake / ramp_tau);
        enabled = `ON(V(on, vss));
        I(ramp, vss) <+ 1e-12 * ddt(V(ramp, vss));
        I(ramp, vss) <+ -1e-12 * (enabled * (1.0 - V(ramp, vss)) / ramp_tau - (1.0 - enabled) * V(ramp, vss) / 10e-9);
        awake = enabled * (0.5 + 0.5 * tanh(1e3 * (V(ramp, vss) - threshold)));

        // OFF STATES
        // hiz acts only while asleep, because the controller clears it whenever on is high.
        floating = `ON(V(hiz, vss));
        g_asleep = (1.0 - floating) / r_hold + floating / r_hiz;

        // BUFFER
        // Awake, the held node follows the static target at 1/tau for small steps and at most slew_rate for large
        // ones, and drives the output. Asleep, it follows the output, which g_asleep ties to vss, so that the
        // wake-up slews from there. Its currents are scaled by 1 pF to keep them near the array's.
        target = offset + gain * V(sum, vss) + cubic * pow(V(sum, vss) - vmid, 3);
        I(held, vss) <+ 1e-12 * ddt(V(held, vss));
        I(held, vss) <+ -1e-12 * awake * slew_rate * tanh((target - V(held, vss)) / (slew_rate * tau));
        I(held, vss) <+ -1e-12 * (1.0 - awake) * (V(out, vss) - V(held, vss)) / 10e-9;
        I(out, vss) <+ awake * (V(out, vss) - V(held, vss)) / r_out + (1.0 - awake) * g_asleep * V(out, vss);
    end
endmodule
