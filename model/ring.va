// Ring path on vreg, behavioural and fast
//
// mux_in's logic and two timers from its input to fb. Timer yr runs at the rate r while the
// mux's logic s is high and is reset while it is low; yf the other way round at rf. fb falls as
// yr crosses half swing and rises as yf does:
//
//   s = fb.(en_fb + en_ref.h) + refd.en_ref.!h          fb = not (s delayed by 0.5 / r)
//   rr = 0.5 / (2 k D) on the ring's own path, 0.5 / (2 k D + t_ref_a - t_fb_a + dinj(L))
//        on the reference's
//   rf = 0.5 / (2 (1 - k) D + dnext(L)) for the first fall after an entry, 0.5 / (2 (1 - k) D)
//        otherwise
//   ln D_b = sum c_k x^k,  x = (2 u - lo_b - hi_b) / (hi_b - lo_b), in [-1, 1]
//   and the polynomial's tangent beyond the fitted span, where
//   u = vsat_b - wsat_b ln(1 + exp((vsat_b - vctrl) / wsat_b))
// u follows vctrl and stops at vsat_b, as the ring stops speeding up once the regulator
// saturates; lo_b and hi_b are u's span.
//
// D is the fitted half period of the free-running transistor ring in band b, so the ring's own
// period is 2 D, and an injected edge reaches fb t_ref_a - t_fb_a later than a ring edge would.
// k (rise_frac) is the share of the period from a rise of s to fb's fall: the line's rising and
// falling transits differ, and the detector compares fb's rise, so k sets where the loop locks.
// L is how long s stayed low before the reference entered. The transistor line's delay depends
// on it (the edges still in the line and the floating nodes of the tap mux's idle tristates set
// the load that the next edge meets), so the injected edge takes dinj(L) longer than a ring
// edge and the edges after it dnext(L) longer in all, which the first fall carries. Both are
// linear between six fitted points of L / D, in units of D, held at the end points beyond
// them, and zero unless fitted.
// Output a is the mux's logic s, which leads the transistor A by mux_in's own delay; the
// divider adds it. Below vdead_b the transistor ring stopped, and so does this one; the fit's
// sweep sets vdead_b far below its span where it saw no stop.
// A timer once started runs until the latch has followed it, as an edge already in the
// transistor line reaches fb however the line's input turns afterwards, and is then reset, so
// that each edge times from zero. Each running timer bounds the time step to land just
// before its crossing and then crosses in steps of `land`, so that the flip and the bridge that
// reads fb are resolved while the ramps themselves take long steps.

`include "disciplines.vams"

`define sig(x, w) (0.5 * (1 + tanh(((x) - 0.5) / (w))))
`define lim(z) (tanh(z) + 0.001 * (z))
`define poly(x, a0, a1, a2, a3, a4, a5) (a0 + (x) * (a1 + (x) * (a2 + (x) * (a3 + (x) * (a4 + (x) * a5)))))
`define dpoly(x, a1, a2, a3, a4, a5) (a1 + (x) * (2 * a2 + (x) * (3 * a3 + (x) * (4 * a4 + (x) * 5 * a5))))
`define xin(x) (min(max(x, -1), 1))
// y at x, linear between six points in increasing x and held beyond the end points
`define pwl6(x, x0, x1, x2, x3, x4, x5, y0, y1, y2, y3, y4, y5) ( \
    (x) <= (x0) ? (y0) : (x) <= (x1) ? (y0) + ((y1) - (y0)) * ((x) - (x0)) / ((x1) - (x0)) : \
    (x) <= (x2) ? (y1) + ((y2) - (y1)) * ((x) - (x1)) / ((x2) - (x1)) : \
    (x) <= (x3) ? (y2) + ((y3) - (y2)) * ((x) - (x2)) / ((x3) - (x2)) : \
    (x) <= (x4) ? (y3) + ((y4) - (y3)) * ((x) - (x3)) / ((x4) - (x3)) : \
    (x) <= (x5) ? (y4) + ((y5) - (y4)) * ((x) - (x4)) / ((x5) - (x4)) : (y5))
// the soft minimum of v and vs over a knee of width ws
`define usat(v, vs, ws) ((vs) - (ws) * (max(((vs) - (v)) / (ws), 0) + ln(1 + exp(-abs(((vs) - (v)) / (ws))))))
// ln D: the polynomial inside the fitted span, its tangent outside
`define lnd(x, a0, a1, a2, a3, a4, a5) (`poly(`xin(x), a0, a1, a2, a3, a4, a5) + ((x) - `xin(x)) * `dpoly(`xin(x), a1, a2, a3, a4, a5))

module redmul_ring(vctrl, band0, band1, refd, en_ref, en_fb, a, fb, vss);
    input vctrl, band0, band1, refd, en_ref, en_fb;
    output a, fb;
    inout vss;
    electrical vctrl, band0, band1, refd, en_ref, en_fb, a, fb, vss;
    electrical yr, yf, o, h, lp, ag;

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
    parameter real vsat_0 = 10;
    parameter real wsat_0 = 0.1;
    parameter real lo_1 = 0.65;
    parameter real hi_1 = 1.55;
    parameter real c0_1 = -20.3;
    parameter real c1_1 = -0.8;
    parameter real c2_1 = 0.3;
    parameter real c3_1 = 0;
    parameter real c4_1 = 0;
    parameter real c5_1 = 0;
    parameter real vdead_1 = 0.55;
    parameter real vsat_1 = 10;
    parameter real wsat_1 = 0.1;
    parameter real lo_2 = 0.65;
    parameter real hi_2 = 1.55;
    parameter real c0_2 = -20.0;
    parameter real c1_2 = -0.8;
    parameter real c2_2 = 0.3;
    parameter real c3_2 = 0;
    parameter real c4_2 = 0;
    parameter real c5_2 = 0;
    parameter real vdead_2 = 0.55;
    parameter real vsat_2 = 10;
    parameter real wsat_2 = 0.1;
    parameter real lo_3 = 0.65;
    parameter real hi_3 = 1.55;
    parameter real c0_3 = -19.6;
    parameter real c1_3 = -0.8;
    parameter real c2_3 = 0.3;
    parameter real c3_3 = 0;
    parameter real c4_3 = 0;
    parameter real c5_3 = 0;
    parameter real vdead_3 = 0.55;
    parameter real vsat_3 = 10;
    parameter real wsat_3 = 0.1;

    // mux_in delays: fb to A, refd to A
    parameter real t_fb_a = 60e-12;
    parameter real t_ref_a = 60e-12;

    // share of the period from a rise of s to fb's fall
    parameter real rise_frac = 0.5;

    // park memory: L / D at six points, the injected edge's extra delay and that of the edges
    // after it, both in units of D
    parameter real park_x0 = 0;
    parameter real park_x1 = 1;
    parameter real park_x2 = 2;
    parameter real park_x3 = 3;
    parameter real park_x4 = 4;
    parameter real park_x5 = 5;
    parameter real park_i0 = 0;
    parameter real park_i1 = 0;
    parameter real park_i2 = 0;
    parameter real park_i3 = 0;
    parameter real park_i4 = 0;
    parameter real park_i5 = 0;
    parameter real park_n0 = 0;
    parameter real park_n1 = 0;
    parameter real park_n2 = 0;
    parameter real park_n3 = 0;
    parameter real park_n4 = 0;
    parameter real park_n5 = 0;

    parameter real vdd = 1.8;
    parameter real w = 0.02;           // input threshold width (fraction of swing)
    parameter real eps = 0.1;          // ramp knee (fraction of swing)
    parameter real vstop = 0.01;       // sharpness of the dead-ring edge (V)
    parameter real land = 2e-12;       // step through a crossing (s)
    parameter real treset = 50e-12;    // the idle timer falls to zero at 1 / treset
    parameter real ycap = 0.7;         // a running timer stops here
    parameter real tout = 5e-12;       // output flip
    parameter real wy = 0.002;         // width of the half-swing threshold
    // A small cn loosens the charge test on the states, whose ramps are straight lines, and
    // halves the steps an edge; a 1 ps flip with it let the latch bounce.
    parameter real cn = 1e-14;         // capacitance that carries the states (F)
    parameter real tclear = 50e-12;    // the park and age timers fall to zero at 1 / tclear

    real vc, x0, x1, x2, x3, d0, d1, d2, d3, live, wb0, wb1, d, live_d;
    real lf, lef, lr, ler, lh, hset, hclr, sa, hs, kr, kf, runr, runf, rr, rf, dyr, dyf, tr_, tf_;
    real waiting, dns, fresh, held, xl, parked, dinj, dnext;

    analog begin
        // fitted half period of each band at this vctrl
        vc = V(vctrl, vss);
        x0 = (2 * `usat(vc, vsat_0, wsat_0) - lo_0 - hi_0) / (hi_0 - lo_0);
        x1 = (2 * `usat(vc, vsat_1, wsat_1) - lo_1 - hi_1) / (hi_1 - lo_1);
        x2 = (2 * `usat(vc, vsat_2, wsat_2) - lo_2 - hi_2) / (hi_2 - lo_2);
        x3 = (2 * `usat(vc, vsat_3, wsat_3) - lo_3 - hi_3) / (hi_3 - lo_3);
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

        // mux_in's logic: A = fb.(en_fb + en_ref.h) + refd.en_ref.!h
        lf  = 1 - V(o, vss);
        lef = `sig(V(en_fb, vss) / vdd, w);
        lr  = `sig(V(refd, vss) / vdd, w);
        ler = `sig(V(en_ref, vss) / vdd, w);
        lh  = V(h, vss);
        sa  = 1 - (1 - lf * min(lef + ler * lh, 1)) * (1 - lr * ler * (1 - lh));

        // hand-back latch h (mux_hb's rh low): set once A and fb are both high while en_ref is,
        // held while A is high or fb low, cleared when en_ref falls. Without it the reference,
        // still high, held A up to en_ref's fall, 0.5 ns past fb's fall at ss.
        hset = ler * sa * lf;
        hclr = 1 - ler * (1 - (1 - sa) * lf);
        I(h, vss) <+ cn * ddt(V(h, vss)) - cn * ((1 - lh) * hset - lh * hclr
                                               + 4 * lh * (1 - lh) * (lh - 0.5)) / tout;

        hs = `sig(sa, w);

        // park timer lp (ns): time since s last fell, held from the reference's entry through
        // the first fall after it; the age ag (ns since the entry) ends the hold at 2.7 D,
        // between that fall and the next. Both stop at 100 ns, so that a parked ring has a DC
        // solution.
        waiting = (1 - lef) * (1 - lr * ler);
        dns = d * 1e9;
        fresh = 0.5 * (1 - tanh((V(ag, vss) - 2.7 * dns) / (0.05 * dns)));
        held = fresh * (1 - waiting);
        I(lp, vss) <+ cn * ddt(V(lp, vss))
                    - cn * (1 - held) * ((1 - hs) * 1e9 * 0.5 * (1 - tanh((V(lp, vss) - 100) / 1))
                                         - hs * V(lp, vss) / tclear);
        I(ag, vss) <+ cn * ddt(V(ag, vss))
                    - cn * ((1 - waiting) * 1e9 * 0.5 * (1 - tanh((V(ag, vss) - 100) / 1))
                            - waiting * V(ag, vss) / tclear);

        // extra delays of the injected edge and of the first fall after it
        xl = V(lp, vss) / dns;
        parked = 0.5 * (1 + tanh((V(lp, vss) - 0.005) / 0.002));
        dinj = d * `pwl6(xl, park_x0, park_x1, park_x2, park_x3, park_x4, park_x5,
                          park_i0, park_i1, park_i2, park_i3, park_i4, park_i5);
        dnext = d * parked * fresh * `pwl6(xl, park_x0, park_x1, park_x2, park_x3, park_x4,
                                            park_x5, park_n0, park_n1, park_n2, park_n3,
                                            park_n4, park_n5);

        // two timers from mux_in's input to fb: yr times a rise of the input and yf a fall, each
        // from zero; the rise is longer on the reference's path
        rr = 0.5 * live / max(2 * rise_frac * d
                              + ((t_ref_a - t_fb_a) * (1 - lh) + dinj) * lr * ler, 1e-12);
        rf = 0.5 * live / max(2 * (1 - rise_frac) * d + dnext, 1e-12);

        // a timer once started runs on until the latch has followed it, whatever the input does
        // meanwhile, as an edge already in the line reaches fb; only then is it reset
        kr = 0.5 * (1 + tanh((V(yr, vss) - 0.02) / 0.005)) * 0.5 * (1 + tanh((0.95 - V(o, vss)) / 0.01));
        kf = 0.5 * (1 + tanh((V(yf, vss) - 0.02) / 0.005)) * 0.5 * (1 + tanh((V(o, vss) - 0.05) / 0.01));
        runr = 1 - (1 - hs) * (1 - kr);
        runf = 1 - hs * (1 - kf);
        dyr = rr * runr * 0.5 * (1 - tanh((V(yr, vss) - ycap) / 0.05))
            - (1 - runr) * tanh(V(yr, vss) / 0.02) / treset;
        dyf = rf * runf * 0.5 * (1 - tanh((V(yf, vss) - ycap) / 0.05))
            - (1 - runf) * tanh(V(yf, vss) / 0.02) / treset;
        I(yr, vss) <+ cn * ddt(V(yr, vss)) - cn * dyr;
        I(yf, vss) <+ cn * ddt(V(yf, vss)) - cn * dyf;

        // the delayed input, a latch: set as yr crosses half swing, cleared as yf does, and
        // regenerative so that a flip once begun completes after its timer is reset
        I(o, vss) <+ cn * ddt(V(o, vss)) - cn * ((1 - V(o, vss)) * 0.5 * (1 + tanh((V(yr, vss) - 0.5) / wy))
                                               - V(o, vss) * 0.5 * (1 + tanh((V(yf, vss) - 0.5) / wy))
                                               + 4 * V(o, vss) * (1 - V(o, vss)) * (V(o, vss) - 0.5)) / tout;

        // step to just before each timer's crossing, then through it and the flip in short steps
        tr_ = (0.5 - V(yr, vss)) / (dyr + 1e-3);
        if (dyr > 1e6 && tr_ > 0)
            $bound_step(max(tr_ - land, land));
        tf_ = (0.5 - V(yf, vss)) / (dyf + 1e-3);
        if (dyf > 1e6 && tf_ > 0)
            $bound_step(max(tf_ - land, land));
        if (V(o, vss) > 0.01 && V(o, vss) < 0.99)
            $bound_step(land);
        if (lh > 0.01 && lh < 0.99)
            $bound_step(land);

        V(a, vss)  <+ vdd * sa;
        V(fb, vss) <+ vdd * (1 - V(o, vss));
    end
endmodule
