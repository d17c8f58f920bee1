* REDMUL model: pd, the window-gated PFD with the harmonic lock detector (HLD).
* Ports as doc/blocks.md (vdd, vreg, vss dropped: XSPICE digital).
* - refd and fb each pass a matched replica path (nand2l + ls), t_rep.
* - PFD: two flops with D = win, UP clocked by the reference, DN by fb; cleared
*   t_rst after both are set (no dead zone) or while win is low.
* - HLD: on each reference edge a flop samples win; win low sets Detect, which
*   holds until the next falling edge of win. While Detect: up = UP or DN, dn = 0.
* - slow_q = Detect, lag_q = UP came first, far_q = error above t_far, retimed on
*   the reference edge. en low forces up = dn = 0.
.subckt pd refd fb win en up dn slow_q lag_q far_q
a_rr refd refp pd_rep
a_rf fb   fbp  pd_rep

* PFD
a_nw   win nwin pd_inv
a_upf  win refp NULL rst upq NULL pd_dff
a_dnf  win fbp  NULL rst dnq NULL pd_dff
a_both [upq dnq] both pd_and_rst
a_rst  [both nwin] rst pd_or

* HLD: Detect set on a reference edge with win low, cleared by a pulse on win falling
a_dd   [nwin det] ddet pd_or
a_det  ddet refp NULL wfall det ndet pd_dff
a_wd   win wdly pd_dly
a_wf   [nwin wdly] wfall pd_and

* steering
a_ds   [det dnq] dsteer pd_and
a_ur   [upq dsteer] upr pd_or
a_up   [upr en] up pd_and
a_dn   [dnq ndet en] dn pd_and

* retimed status
a_lag  upq dnq NULL NULL lag NULL pd_dff
a_ux   [upq dnq] ux pd_xor
a_uo   [upq dnq] uo pd_or
a_uod  uo uod pd_far
a_far  ux uod NULL NULL far NULL pd_dff
a_sq   det refp NULL NULL slow_q NULL pd_dff
a_lq   lag refp NULL NULL lag_q NULL pd_dff
a_fq   far refp NULL NULL far_q NULL pd_dff

.model pd_rep     d_buffer(rise_delay={t_rep} fall_delay={t_rep} input_load=0)
.model pd_inv     d_inverter(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model pd_and     d_and(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model pd_or      d_or(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model pd_xor     d_xor(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model pd_and_rst d_and(rise_delay={t_rst} fall_delay={t_gate} input_load=0)
.model pd_dly     d_buffer(rise_delay={t_rst} fall_delay={t_rst} input_load=0)
.model pd_far     d_buffer(rise_delay={t_far} fall_delay={t_gate} input_load=0)
.model pd_dff     d_dff(clk_delay={t_cq} set_delay={t_cq} reset_delay={t_cq}
+ rise_delay=1p fall_delay=1p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.ends pd
