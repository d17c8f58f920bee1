* Gated detector and harmonic lock detector, behavioural
* Replica delays, detector reset and window are fitted from the transistor window run of the
* corner (params_*.inc); far_q's threshold t_far is the detector's designed 100 ps.
.subckt detector refd fbd win en up dn slow_q lag_q far_q
a_rr refd refp dt_rep_ref
a_rf fbd  fbp  dt_rep_fb

* window as the detector sees it: opens with win, shuts a replica path later
a_wd  win wdly dt_rep_ref
a_wp  [win wdly] winp dt_or
a_nw  winp nwin dt_inv

* PFD with delayed reset
a_upf winp refp NULL rst upq NULL dt_dff
a_dnf winp fbp  NULL rst dnq NULL dt_dff
a_both [upq dnq] both dt_and_rst
a_rst  [both nwin] rst dt_or

* HLD: Detect set on a reference edge with the window shut, held until the next window shuts
a_dd  [nwin det] ddet dt_or
a_det ddet refp NULL wfall det ndet dt_dff
a_wf1 winp wpd dt_pulse
a_wf  [nwin wpd] wfall dt_and

* steering: while Detect every output charges UP
a_ds  [det dnq] dsteer dt_and
a_ur  [upq dsteer] upr dt_or
a_up  [upr en] up dt_and
a_dn  [dnq ndet en] dn dt_and

* retimed status
a_lag upq dnq NULL NULL lag NULL dt_dff
a_ux  [upq dnq] ux dt_xor
a_uo  [upq dnq] uo dt_or
a_uod uo uod dt_far
a_far ux uod NULL NULL far NULL dt_dff
a_sq  det refp NULL NULL slow_q NULL dt_dff
a_lq  lag refp NULL NULL lag_q NULL dt_dff
a_fq  far refp NULL NULL far_q NULL dt_dff

.model dt_rep_ref d_buffer(rise_delay={max(t_up - 8p, 1p)} fall_delay={max(t_up - 8p, 1p)} input_load=0)
.model dt_rep_fb  d_buffer(rise_delay={max(t_dn - 8p, 1p)} fall_delay={max(t_dn - 8p, 1p)} input_load=0)
.model dt_inv     d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model dt_and     d_and(rise_delay=1p fall_delay=1p input_load=0)
.model dt_or      d_or(rise_delay=1p fall_delay=1p input_load=0)
.model dt_xor     d_xor(rise_delay=1p fall_delay=1p input_load=0)
.model dt_and_rst d_and(rise_delay={max(t_rst - 3p, 1p)} fall_delay=1p input_load=0)
.model dt_pulse   d_buffer(rise_delay={max(t_rst, 2p)} fall_delay={max(t_rst, 2p)} input_load=0)
.model dt_far     d_buffer(rise_delay={t_far} fall_delay=1p input_load=0)
.model dt_dff     d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.ends detector
