// Charge pump and loop capacitor, behavioural
//
//   C dvctrl/dt = Iup su hi(vctrl) - Idn sd lo(vctrl) - ileak + s(preset) (pre_v - vctrl) / rpre
//
//   Iup = sum of iu_k s(icp_k) fu(vctrl),  Idn = sum of id_k s(icp_k) fd(vctrl)
//   su, sd  s(up) and s(dn) through a first-order lag tau, which keeps each pulse's area
//   iu_k, id_k  the fitted currents of each bit at vref
//   fu(v) = pos(1 + ua1 (v - vref) + ua2 (v - vref)^2 + ua3 (v - vref)^3)   and fd alike
//   pos(q) = 0.5 (q + sqrt(q^2 + 1e-4))                          a smooth floor at zero
//   s(x)  = 0.5 (1 + tanh((V(x) - vdd/2) / 0.05))               logic input
//   hi(v) = 0.5 (1 - tanh((v - vhi) / vsat))                    up source fades above compliance
//   lo(v) = 0.5 (1 + tanh((v - vlo) / vsat))                    dn sink fades below compliance
//
// up raises vctrl (faster line). preset closes the filter's switch to pre_v through rpre.
// vlo and vhi are the ends of the fitted span, beyond which the currents are not known.

`include "disciplines.vams"

`define s(x) (0.5 * (1 + tanh((V(x, vss) - 0.5 * vdd) / 0.05)))

module redmul_pump(up, dn, preset, pre_v, icp0, icp1, icp2, icp3, icp4, vctrl, vss);
    input up, dn, preset, pre_v, icp0, icp1, icp2, icp3, icp4;
    inout vctrl, vss;
    electrical up, dn, preset, pre_v, icp0, icp1, icp2, icp3, icp4, vctrl, vss;
    electrical su, sd;

    // fitted up and dn current of each bit (A)
    parameter real iu0 = 5e-6;
    parameter real iu1 = 10e-6;
    parameter real iu2 = 20e-6;
    parameter real iu3 = 40e-6;
    parameter real iu4 = 80e-6;
    parameter real id0 = 5e-6;
    parameter real id1 = 10e-6;
    parameter real id2 = 20e-6;
    parameter real id3 = 40e-6;
    parameter real id4 = 80e-6;
    parameter real ileak = 0;           // leakage out of vctrl (A)
    parameter real c     = 6e-12;       // loop capacitance (F)
    parameter real vlo   = 0.3;         // compliance, low end (V)
    parameter real vhi   = 1.55;        // compliance, high end (V)
    parameter real vsat  = 0.03;        // softness of the compliance ends (V)
    parameter real vref  = 1.0;         // vctrl of the per-bit currents (V)
    parameter real ua1   = 0;           // up current's shape over vctrl (1/V, 1/V^2, 1/V^3)
    parameter real ua2   = 0;
    parameter real ua3   = 0;
    parameter real da1   = 0;           // dn current's shape over vctrl
    parameter real da2   = 0;
    parameter real da3   = 0;
    parameter real tau   = 5e-12;       // inputs' follower time constant (s)
    parameter real cs    = 1e-15;       // capacitance that carries the followers (F)
    parameter real rpre  = 1e3;         // preset switch resistance (ohm)
    parameter real vdd   = 1.8;         // logic level of the inputs (V)

    real v, x, qu, qd, fu, fd, b0, b1, b2, b3, b4, iup, idn;

    analog begin
        v  = V(vctrl, vss);
        x  = v - vref;
        qu = 1 + x * (ua1 + x * (ua2 + x * ua3));
        qd = 1 + x * (da1 + x * (da2 + x * da3));
        fu = 0.5 * (qu + sqrt(qu * qu + 1e-4));
        fd = 0.5 * (qd + sqrt(qd * qd + 1e-4));
        b0 = `s(icp0);
        b1 = `s(icp1);
        b2 = `s(icp2);
        b3 = `s(icp3);
        b4 = `s(icp4);
        iup = (iu0 * b0 + iu1 * b1 + iu2 * b2 + iu3 * b3 + iu4 * b4)
            * fu * V(su, vss) * 0.5 * (1 - tanh((v - vhi) / vsat));
        idn = (id0 * b0 + id1 * b1 + id2 * b2 + id3 * b3 + id4 * b4)
            * fd * V(sd, vss) * 0.5 * (1 + tanh((v - vlo) / vsat));

        I(vctrl, vss) <+ c * ddt(v) - iup + idn + ileak;

        // Follow each input through tau, and hold the step to 2 ps while either follower moves
        // and to 10 ps while it is high. The current is taken at each step's end: a 100 ps step
        // across a pump edge gave up to 4 fC of false charge, and 10 ps steps straight across
        // the inputs' edges still scattered the error at ff over 40 ps.
        I(su, vss) <+ cs * ddt(V(su, vss)) - cs * (`s(up) - V(su, vss)) / tau;
        I(sd, vss) <+ cs * ddt(V(sd, vss)) - cs * (`s(dn) - V(sd, vss)) / tau;
        if (V(su, vss) > 0.01 || V(sd, vss) > 0.01)
            $bound_step(10e-12);
        if ((V(su, vss) > 0.01 && V(su, vss) < 0.99) || (V(sd, vss) > 0.01 && V(sd, vss) < 0.99))
            $bound_step(2e-12);
        I(vctrl, vss) <+ -`s(preset) * (V(pre_v, vss) - v) / rpre;
    end
endmodule
