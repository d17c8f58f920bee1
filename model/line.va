// REDMUL behavioural ring path on vreg: mux_in, vcdl up to the chosen tap, mux_tap and
// the feedback inverter, from the ring's input to fb. Its delay is the ring's half
// period D, so the free-running ring has period 2 D.
//
// The whole ring stays in continuous time, with no bridge inside it (a bridge puts
// an edge on the next time step, and N periods would add up those errors).
// Continuous time only (OpenVAF): every stage is a slew-rate-limited first-order node,
// x_k in [0, 1] the fraction of the swing, following its input u_k:
//
//   dx_k/dt = r_k * lim((u_k - x_k) / eps)        lim(z) = tanh(z) + 0.001 z
//   u_1 = fb.en_fb + refd.en_ref                   mux_in (NAND-NAND), x_1 = A
//   u_k = sig(x_(k-1)),  k = 2 .. NST              sig(x) = 0.5 (1 + tanh((x - 0.5) / w))
//
// The small linear part of lim keeps Newton's matrix regular where tanh saturates.
// The mux's inputs pass sigm(), sig() with the narrow width wm, at half swing; its AND
// and OR are products of them. A soft threshold starts a stage early on a slow input,
// so a wide one would make fb (a slewed edge) faster through the mux than refd (a
// sharp one); at wm = 0.002 the two paths differ by under 1 ps.
// The system is invariant under a scaling of time, so a stage's delay is kr / r_k
// once w and eps are fixed. The mux takes the share fmux of D, the other stages
// share the rest evenly:
//
//   r_1 = kr / (fmux D),   r_k = (NST - 1) kr / ((1 - fmux) D)
//   D_b(vctrl) = d0_b + k_b / softplus(vctrl - v0_b)      the fitted delay of band b
//
// softplus keeps the rate positive below v0 (a starved, nearly dead line there),
// and D is capped smoothly at dmax, a dead line. The band bits blend the four bands
// with logistic weights, exactly 0 or 1 at logic levels. The states hold the polarity
// of A (all x = 0 is the ring at rest with A low); the outputs invert where the
// circuit does:
//   a  = x_1            mux_in's output
//   e1 = not(x_2)       the first vcdl stage's output
//   t  = x_(NST-1)      the selected tap through mux_tap (polarity of A)
//   fb = not(x_NST)     after the ring's one inverter
// kr is set by the ring's bench (model/line_cal.cir): the free-running half period
// follows D within 0.1% over the working span.

`include "disciplines.vams"

`define NST 7
// softplus(v) = vsoft * ln(1 + exp(v / vsoft)), written so that exp never overflows,
// with a 0.1 mV floor where ln(1 + exp(-x)) rounds to 0
`define softplus(dv) (max(dv, 0) + vsoft * ln(1 + exp(-abs(dv) / vsoft)) + 1e-4)
`define lim(z) (tanh(z) + 0.001 * (z))
`define sig(x) (0.5 * (1 + tanh(((x) - 0.5) / w)))
`define sigm(x) (0.5 * (1 + tanh(((x) - 0.5) / wm)))

module redmul_line(vctrl, band0, band1, refd, en_ref, en_fb, a, e1, t, fb, vss);
    input vctrl, band0, band1, refd, en_ref, en_fb;
    output a, e1, t, fb;
    inout vss;
    electrical vctrl, band0, band1, refd, en_ref, en_fb, a, e1, t, fb, vss;
    electrical x1, x2, x3, x4, x5, x6, x7;

    // fitted half period of each band: D = d0 + k / (vctrl - v0)
    parameter real d0_0 = 0.182e-9;
    parameter real k_0  = 0.45e-9;
    parameter real v0_0 = 0.45;
    parameter real d0_1 = 0.273e-9;
    parameter real k_1  = 0.675e-9;
    parameter real v0_1 = 0.45;
    parameter real d0_2 = 0.364e-9;
    parameter real k_2  = 0.90e-9;
    parameter real v0_2 = 0.45;
    parameter real d0_3 = 0.546e-9;
    parameter real k_3  = 1.35e-9;
    parameter real v0_3 = 0.45;
    parameter real vsoft = 0.01;        // softplus corner (V)
    parameter real dmax = 10e-6;        // longest delay: a dead line (s)
    parameter real fmux = 0.06;         // mux_in's share of D

    parameter real vdd  = 1.8;          // swing of inputs and outputs (V)
    parameter real w    = 0.02;         // stage input threshold width (fraction of swing)
    parameter real wm   = 0.002;        // the same at mux_in's inputs
    parameter real eps  = 0.1;          // slew limiter knee (fraction of swing)
    parameter real kr   = 0.4712;       // stage delay * rate, from the ring's bench
    parameter real cn   = 1e-12;        // node capacitance that carries the states (F)

    real vc, d_0, d_1, d_2, d_3, wb0, wb1, d, r1, r;
    real lf, lef, lr, ler, u1;

    analog begin
        // fitted delay of each band at this vctrl
        vc = V(vctrl, vss);
        d_0 = d0_0 + k_0 / `softplus(vc - v0_0);
        d_1 = d0_1 + k_1 / `softplus(vc - v0_1);
        d_2 = d0_2 + k_2 / `softplus(vc - v0_2);
        d_3 = d0_3 + k_3 / `softplus(vc - v0_3);

        // band code band1 band0: 00 tap1, 01 tap3, 10 tap5, 11 tap9
        wb0 = `sig(V(band0, vss) / vdd);
        wb1 = `sig(V(band1, vss) / vdd);
        d = (1 - wb1) * ((1 - wb0) * d_0 + wb0 * d_1)
          + wb1 * ((1 - wb0) * d_2 + wb0 * d_3);
        d = d * dmax / (d + dmax);

        r1 = kr / (fmux * d);
        r  = (`NST - 1) * kr / ((1 - fmux) * d);

        // mux_in: A = fb.en_fb + refd.en_ref
        lf  = `sigm(1 - V(x7, vss));
        lef = `sigm(V(en_fb, vss) / vdd);
        lr  = `sigm(V(refd, vss) / vdd);
        ler = `sigm(V(en_ref, vss) / vdd);
        u1  = 1 - (1 - lf * lef) * (1 - lr * ler);

        // slew-limited first-order stages
        I(x1, vss) <+ cn * ddt(V(x1, vss)) - cn * r1 * `lim((u1 - V(x1, vss)) / eps);
        I(x2, vss) <+ cn * ddt(V(x2, vss)) - cn * r * `lim((`sig(V(x1, vss)) - V(x2, vss)) / eps);
        I(x3, vss) <+ cn * ddt(V(x3, vss)) - cn * r * `lim((`sig(V(x2, vss)) - V(x3, vss)) / eps);
        I(x4, vss) <+ cn * ddt(V(x4, vss)) - cn * r * `lim((`sig(V(x3, vss)) - V(x4, vss)) / eps);
        I(x5, vss) <+ cn * ddt(V(x5, vss)) - cn * r * `lim((`sig(V(x4, vss)) - V(x5, vss)) / eps);
        I(x6, vss) <+ cn * ddt(V(x6, vss)) - cn * r * `lim((`sig(V(x5, vss)) - V(x6, vss)) / eps);
        I(x7, vss) <+ cn * ddt(V(x7, vss)) - cn * r * `lim((`sig(V(x6, vss)) - V(x7, vss)) / eps);

        V(a, vss)  <+ vdd * V(x1, vss);
        V(e1, vss) <+ vdd * (1 - V(x2, vss));
        V(t, vss)  <+ vdd * V(x6, vss);
        V(fb, vss) <+ vdd * (1 - V(x7, vss));
    end
endmodule
