// REDMUL behavioural charge pump and loop capacitor (cp + lpf).
//
//   C dvctrl/dt = Iup s(up) hi(vctrl) - Idn s(dn) lo(vctrl) - ileak + s(preset) (pre_v - vctrl) / rpre
//
//   Iup = icp (1 - mis/2),  Idn = icp (1 + mis/2)    mis = (Idn - Iup) / icp
//   s(x)  = 0.5 (1 + tanh((V(x) - vdd/2) / 0.05))     logic input, exactly 0 or 1 at the rails
//   hi(v) = 0.5 (1 - tanh((v - vhi) / vsat))          up source fades above its compliance
//   lo(v) = 0.5 (1 + tanh((v - vlo) / vsat))          dn sink fades below its compliance
//
// up raises vctrl (faster line). preset closes the lpf's switch to pre_v through rpre.

`include "disciplines.vams"

module redmul_cpf(up, dn, preset, pre_v, vctrl, vss);
    input up, dn, preset, pre_v;
    inout vctrl, vss;
    electrical up, dn, preset, pre_v, vctrl, vss;

    parameter real icp   = 50e-6;       // charge pump current (A)
    parameter real mis   = 0;           // dn against up mismatch, (Idn - Iup) / icp
    parameter real ileak = 0;           // leakage out of vctrl (A)
    parameter real c     = 6e-12;       // loop capacitor (F)
    parameter real vlo   = 0.3;         // compliance, low end (V)
    parameter real vhi   = 1.55;        // compliance, high end (V)
    parameter real vsat  = 0.03;        // softness of the compliance ends (V)
    parameter real rpre  = 1e3;         // preset switch resistance (ohm)
    parameter real vdd   = 1.8;         // logic level of up, dn, preset (V)

    real v, sup, sdn, spre, iup, idn;

    analog begin
        v    = V(vctrl, vss);
        sup  = 0.5 * (1 + tanh((V(up, vss) - 0.5 * vdd) / 0.05));
        sdn  = 0.5 * (1 + tanh((V(dn, vss) - 0.5 * vdd) / 0.05));
        spre = 0.5 * (1 + tanh((V(preset, vss) - 0.5 * vdd) / 0.05));
        iup  = icp * (1 - 0.5 * mis) * sup * 0.5 * (1 - tanh((v - vhi) / vsat));
        idn  = icp * (1 + 0.5 * mis) * sdn * 0.5 * (1 + tanh((v - vlo) / vsat));

        I(vctrl, vss) <+ c * ddt(v) - iup + idn + ileak;
        I(vctrl, vss) <+ -spre * (V(pre_v, vss) - v) / rpre;
    end
endmodule
