* MDLL loop, behavioural
* The including deck sets the parameters (params_*.inc), drives ref_src, the codes band0 band1,
* nsel0-2 and icp0-4, the detector's enable en_a, the preset pre_a and pre_v, and sets the start.

* reference through 50 ohm into the pad
Rref ref_src ref_in 50
Cref ref_in 0 50f
a_rin [ref_in] [refd] to_dig
a_cd  [nsel0 nsel1 nsel2 en_a] [nsel0_d nsel1_d nsel2_d en_d] to_dig

* ring, divider and detector
* the reference reaches mux_in later than the divider's refd by its own path's extra delay
a_rm  refd refm ref_path
a_li  [refm en_ref en_fb] [refd_an en_ref_an en_fb_an] to_ana
Nring vctrl band0 band1 refd_an en_ref_an en_fb_an a_an fb_an 0 ring
a_lo  [a_an fb_an] [ad fbd] to_dig
Xdiv  fbd ad refd nsel0_d nsel1_d nsel2_d en_fb en_ref win divider
Xpd   refd fbd win en_d up dn slow_q lag_q far_q detector

* pump and loop capacitor
a_cpi [up dn] [up_an dn_an] to_ana
Ncp   up_an dn_an pre_a pre_v icp0 icp1 icp2 icp3 icp4 vctrl 0 pump

* probes for the measurements (equal bridges, so their delays cancel)
a_prb [refd en_ref win slow_q far_q]
+ [refd_p en_ref_p win_p slow_p far_p] to_ana

* the dac bridge adds half its 10 ps edge to the reference path
.model ref_path d_buffer(rise_delay={max(t_ref_a - t_fb_a - 5p, 1p)}
+ fall_delay={max(t_ref_a - t_fb_a - 5p, 1p)} input_load=0)
.model ring redmul_ring lo_0={lo_0} hi_0={hi_0} c0_0={c0_0} c1_0={c1_0} c2_0={c2_0}
+ c3_0={c3_0} c4_0={c4_0} c5_0={c5_0} vdead_0={vdead_0}
+ vsat_0={vsat_0} wsat_0={wsat_0}
+ lo_1={lo_1} hi_1={hi_1} c0_1={c0_1} c1_1={c1_1} c2_1={c2_1}
+ c3_1={c3_1} c4_1={c4_1} c5_1={c5_1} vdead_1={vdead_1}
+ vsat_1={vsat_1} wsat_1={wsat_1}
+ lo_2={lo_2} hi_2={hi_2} c0_2={c0_2} c1_2={c1_2} c2_2={c2_2}
+ c3_2={c3_2} c4_2={c4_2} c5_2={c5_2} vdead_2={vdead_2}
+ vsat_2={vsat_2} wsat_2={wsat_2}
+ lo_3={lo_3} hi_3={hi_3} c0_3={c0_3} c1_3={c1_3} c2_3={c2_3}
+ c3_3={c3_3} c4_3={c4_3} c5_3={c5_3} vdead_3={vdead_3}
+ vsat_3={vsat_3} wsat_3={wsat_3}
+ t_fb_a={t_fb_a} t_ref_a={t_fb_a} vdd={vdd} rise_frac={rise_frac}
+ park_x0={park_x0} park_x1={park_x1} park_x2={park_x2} park_x3={park_x3} park_x4={park_x4} park_x5={park_x5}
+ park_i0={park_i0} park_i1={park_i1} park_i2={park_i2} park_i3={park_i3} park_i4={park_i4} park_i5={park_i5}
+ park_n0={park_n0} park_n1={park_n1} park_n2={park_n2} park_n3={park_n3} park_n4={park_n4} park_n5={park_n5}
.model pump redmul_pump iu0={iu0} iu1={iu1} iu2={iu2} iu3={iu3} iu4={iu4}
+ id0={id0} id1={id1} id2={id2} id3={id3} id4={id4} ileak={ileak} c={c_loop}
+ vlo={cp_vlo} vhi={cp_vhi} rpre={cp_rpre} vdd={vdd} vref={cp_vref}
+ ua1={cp_ua1} ua2={cp_ua2} ua3={cp_ua3} da1={cp_da1} da2={cp_da2} da3={cp_da3}
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_ana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)
