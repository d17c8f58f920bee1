* REDMUL model parameters, corner tt (1.8 V, 27 C).
* Ring path on vreg (mux_in, vcdl to the tap, mux_tap, inv): half period
* D = d0 + k / (vctrl - v0) per band.
* Not yet fitted: no transistor line bench exists yet. Band 0 is placed so that
* D = 1 ns (500 MHz) falls at vctrl = 1.0 V with Kd = |dD/dvctrl| = 1.5 ns/V;
* bands 1-3 scale it by the tap ratio (6, 8, 12 stages against 4).
.param line_d0_0 = 0.182n line_k_0 = 0.45n  line_v0_0 = 0.45
.param line_d0_1 = 0.273n line_k_1 = 0.675n line_v0_1 = 0.45
.param line_d0_2 = 0.364n line_k_2 = 0.90n  line_v0_2 = 0.45
.param line_d0_3 = 0.546n line_k_3 = 1.35n  line_v0_3 = 0.45
.param line_fmux = 0.06   $ mux_in's share of D (60 ps of 1 ns)
* Stage delay x rate of the slew stages (model/line_cal.cir).
.param line_kr = 0.4712

* Digital paths (ps-scale, first estimates from the block budgets).
.param t_ls   = 80p     $ level shifter vreg -> vdd
.param t_rep  = 110p    $ pd's replica path (nand2l + ls), same for refd and fb
.param t_gate = 25p     $ a vdd gate of divn or pd
.param t_cq   = 60p     $ a vdd flop, clock to output
.param t_rst  = 80p     $ PFD reset delay (no dead zone)
.param t_far  = 100p    $ far_q threshold on the window's error

* Charge pump and capacitor.
.param cp_icp  = 50u    $ code 10 x 5 uA: g = 2 N Kd Icp / C = 0.25 at N = 10
.param cp_mis  = 0      $ (Idn - Iup) / Icp
.param cp_leak = 0      $ leakage out of vctrl (A)
.param cp_c    = 6p
.param cp_vlo  = 0.3    $ compliance: dn current fades below
.param cp_vhi  = 1.55   $ compliance: up current fades above (vdd - 0.25 V)
.param cp_rpre = 1k     $ preset switch: 5 tau = 30 ns into 6 pF
