// Ring path on vreg, behavioural and fast
//
// mux_in and the line to fb as two ramp stages. Each stage state y follows its input s at a
// fixed rate, dy/dt = r lim((s - y) / eps), so that it crosses half swing exactly 0.5 / r after
// its input did:
//
//   s_a = fb.en_fb + refd.en_ref        y_a = A       r_a = 0.5 / t_mux
//   s_l = y_a                           fb = not y_l  r_l = 0.5 / (D - t_fb_a)
//
//   t_mux = t_fb_a on the ring's own path, t_ref_a while the reference path is enabled
//   ln D_b = sum c_k x^k,  x = (2 vctrl - lo_b - hi_b) / (hi_b - lo_b), in [-1, 1]
//   and the polynomial's tangent beyond the fitted span
//
// D is the fitted half period of the free-running transistor ring in band b, so the ring's own
// period is 2 D. Below vdead_b the transistor ring stopped, and so does this one; the fit's
// sweep sets vdead_b far below its span where it saw no stop.
// Each stage's output o flips within tout as its ramp crosses half swing; once o agrees with the
// stage's input, the ramp is held at that rail within tsnap, so that the next input edge starts
// its ramp from the rail. The line's ramp is as long as the ring's half period, and without that
// hold a reversal would start from wherever the ramp had got to.
// Each stage bounds the time step to land just past its next half-swing crossing: the
// ramps are straight, so the bridges that read A and fb see the crossing within about 0.5 ps
// while the ramps themselves take long steps.

`include "disciplines.vams"

`define sig(x, w) (0.5 * (1 + tanh(((x) - 0.5) / (w))))
`define lim(z) (tanh(z) + 0.001 * (z))
`define poly(x, a0, a1, a2, a3, a4, a5) (a0 + (x) * (a1 + (x) * (a2 + (x) * (a3 + (x) * (a4 + (x) * a5)))))
`define dpoly(x, a1, a2, a3, a4, a5) (a1 + (x) * (2 * a2 + (x) * (3 * a3 + (x) * (4 * a4 + (x) * 5 * a5))))
`define xin(x) (min(max(x, -1), 1))
// ln D: the polynomial inside the fitted span, its tangent outside
`define lnd(x, a0, a1, a2, a3, a4, a5) (`poly(`xin(x), a0, a1, a2, a3, a4, a5) + ((x) - `xin(x)) * `dpoly(`xin(x), a1, a2, a3, a4, a5))

module redmul_ring(vctrl, band0, band1, refd, en_ref, en_fb, a, fb, vss);
    input vctrl, band0, band1, refd, en_ref, en_fb;
    output a, fb;
    inout vss;
    electrical vctrl, band0, band1, refd, en_ref, en_fb, a, fb, vss;
    electrical ya, yl, oa, ol;

    // fitted ln D per band
    parameter real lo_0 = 0.65;
    parameter real hi_0 = 1.55;
    parameter real c0_0 = -20.7;
    parameter real c1_0 = -0.8;
    parameter real c2_0 = 0.3;
    parameter real c3_0 = 0;
    parameter real c4_0 = 0;
    parameter real c5_0 = 0;
    parameter real vdead_0 = 0.55;
    parameter real lo_1 = 0.65;
    parameter real hi_1 = 1.55;
    parameter real c0_1 = -20.3;
    parameter real c1_1 = -0.8;
    parameter real c2_1 = 0.3;
    parameter real c3_1 = 0;
    parameter real c4_1 = 0;
    parameter real c5_1 = 0;
    parameter real vdead_1 = 0.55;
    parameter real lo_2 = 0.65;
    parameter real hi_2 = 1.55;
    parameter real c0_2 = -20.0;
    parameter real c1_2 = -0.8;
    parameter real c2_2 = 0.3;
    parameter real c3_2 = 0;
    parameter real c4_2 = 0;
    parameter real c5_2 = 0;
    parameter real vdead_2 = 0.55;
    parameter real lo_3 = 0.65;
    parameter real hi_3 = 1.55;
    parameter real c0_3 = -19.6;
    parameter real c1_3 = -0.8;
    parameter real c2_3 = 0.3;
    parameter real c3_3 = 0;
    parameter real c4_3 = 0;
    parameter real c5_3 = 0;
    parameter real vdead_3 = 0.55;

    // mux_in delays: fb to A, refd to A
    parameter real t_fb_a = 60e-12;
    parameter real t_ref_a = 60e-12;

    parameter real vdd = 1.8;
    parameter real w = 0.02;           // input threshold width (fraction of swing)
    parameter real eps = 0.1;          // ramp knee (fraction of swing)
    parameter real vstop = 0.01;       // sharpness of the dead-ring edge (V)
    parameter real land = 0.5e-12;     // step past a crossing (s)
    parameter real tsnap = 3e-12;      // hold of a ramp at its rail
    parameter real tout = 1e-12;       // output flip
    parameter real wy = 0.002;         // width of the half-swing threshold
    parameter real cn = 1e-12;         // capacitance that carries the states (F)

    real vc, x0, x1, x2, x3, d0, d1, d2, d3, live, wb0, wb1, d, live_d;
    real lf, lef, lr, ler, sa, sl, tmux, ra, rl, dya, dyl, ga, gl, ta, tl;

    analog begin
        // fitted half period of each band at this vctrl
        vc = V(vctrl, vss);
        x0 = (2 * vc - lo_0 - hi_0) / (hi_0 - lo_0);
        x1 = (2 * vc - lo_1 - hi_1) / (hi_1 - lo_1);
        x2 = (2 * vc - lo_2 - hi_2) / (hi_2 - lo_2);
        x3 = (2 * vc - lo_3 - hi_3) / (hi_3 - lo_3);
        d0 = exp(`lnd(x0, c0_0, c1_0, c2_0, c3_0, c4_0, c5_0));
        d1 = exp(`lnd(x1, c0_1, c1_1, c2_1, c3_1, c4_1, c5_1));
        d2 = exp(`lnd(x2, c0_2, c1_2, c2_2, c3_2, c4_2, c5_2));
        d3 = exp(`lnd(x3, c0_3, c1_3, c2_3, c3_3, c4_3, c5_3));

        // band code band1 band0: blend with logistic weights, exact at logic levels
        wb0 = `sig(V(band0, vss) / vdd, w);
        wb1 = `sig(V(band1, vss) / vdd, w);
        d = (1 - wb1) * ((1 - wb0) * d0 + wb0 * d1) + wb1 * ((1 - wb0) * d2 + wb0 * d3);
        live_d = (1 - wb1) * ((1 - wb0) * vdead_0 + wb0 * vdead_1)
               + wb1 * ((1 - wb0) * vdead_2 + wb0 * vdead_3);
        live = 0.5 * (1 + tanh((vc - live_d) / vstop));

        // mux_in: A = fb.en_fb + refd.en_ref
        lf  = 1 - V(ol, vss);
        lef = `sig(V(en_fb, vss) / vdd, w);
        lr  = `sig(V(refd, vss) / vdd, w);
        ler = `sig(V(en_ref, vss) / vdd, w);
        sa  = 1 - (1 - lf * lef) * (1 - lr * ler);
        tmux = t_fb_a + (t_ref_a - t_fb_a) * lr * ler;
        sl  = V(oa, vss);

        // ramps; once a stage's output agrees with its input, the ramp is held at that rail
        ra = 0.5 / tmux;
        rl = 0.5 * live / max(d - t_fb_a, 1e-12);
        ga = 0.5 * (1 - tanh((sqrt((sa - V(oa, vss)) * (sa - V(oa, vss)) + 1e-6) - 0.1) / 0.02));
        gl = 0.5 * (1 - tanh((sqrt((sl - V(ol, vss)) * (sl - V(ol, vss)) + 1e-6) - 0.1) / 0.02));
        dya = ra * `lim((sa - V(ya, vss)) / eps);
        dyl = rl * `lim((sl - V(yl, vss)) / eps);
        I(ya, vss) <+ cn * ddt(V(ya, vss)) - cn * (dya + ga * (V(oa, vss) - V(ya, vss)) / tsnap);
        I(yl, vss) <+ cn * ddt(V(yl, vss)) - cn * (dyl + gl * (V(ol, vss) - V(yl, vss)) / tsnap);

        // outputs flip as their ramps cross half swing
        I(oa, vss) <+ cn * ddt(V(oa, vss)) - cn * (0.5 * (1 + tanh((V(ya, vss) - 0.5) / wy)) - V(oa, vss)) / tout;
        I(ol, vss) <+ cn * ddt(V(ol, vss)) - cn * (0.5 * (1 + tanh((V(yl, vss) - 0.5) / wy)) - V(ol, vss)) / tout;

        // land each ramp's next half-swing crossing
        ta = (0.5 - V(ya, vss)) / (dya + 1e-3);
        if (abs(dya) > 1e6 && ta > 0)
            $bound_step(ta + land);
        tl = (0.5 - V(yl, vss)) / (dyl + 1e-3);
        if (abs(dyl) > 1e6 && tl > 0)
            $bound_step(tl + land);

        V(a, vss)  <+ vdd * V(oa, vss);
        V(fb, vss) <+ vdd * (1 - V(ol, vss));
    end
endmodule
