* REDMUL control logic on the loop model
.include ../model/params_tt.inc
.include ../model/divn.cir
.include ../model/pd.cir

.param vdd = 1.8
.param pre_lo = 0.85  pre_v = 1.05  pre_hi = 1.25
.param tstop = 30u

.option method=trap
.ic v(vctrl) = {pre_v}

* logic and scenario, compiled to logic_loop.vvp in the run folder
a_logic [ref_clk slow_q lag_q far_q win]
+ [ref_src pin_low pin_high done preset1 preset0 cp_en band1 band0 nsel2 nsel1 nsel0
+  icp4 icp3 icp2 icp1 icp0] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic_loop.vvp"]

* reference behind 50 ohm, squared by refbuf
a_rsrc [ref_src] [ref_drive] to_ana_ref
Rref  ref_drive ref_in 50
Cref  ref_in 0 20f
a_rin [ref_in] [ref_clk] to_dig
a_rb  ref_clk refd refbuf

* ring released after 1 ns
Vrun run_a 0 pulse(0 {vdd} 1n 20p 20p 1 2)
a_run_in [run_a] [run] to_dig
a_run [en_fb run] en_fbr gate_and

* ring: mux_in, vcdl, mux_tap, inv in line.va
a_band [band0 band1] [band0_an band1_an] to_ana
a_lr   [refd] [refd_an] to_ana_ref
a_li   [en_ref en_fbr] [en_ref_an en_fb_an] to_ana
Nline vctrl band0_an band1_an refd_an en_ref_an en_fb_an a_an e1_an t_an fb_an 0 line
a_lo  [e1_an t_an fb_an] [e1 t fb] to_dig
a_ls1 e1 e1v ls
a_ls2 fb fbv ls
a_ls3 t  osc ls

Xdiv  osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win divn
Xpd   refd fb win cp_en up dn slow_q lag_q far_q pd

* binary-weighted pump: one unit current a bit of icp, the capacitor and preset on bit 0
a_u0 [up icp0] up0 gate_and
a_u1 [up icp1] up1 gate_and
a_u2 [up icp2] up2 gate_and
a_u3 [up icp3] up3 gate_and
a_u4 [up icp4] up4 gate_and
a_d0 [dn icp0] dn0 gate_and
a_d1 [dn icp1] dn1 gate_and
a_d2 [dn icp2] dn2 gate_and
a_d3 [dn icp3] dn3 gate_and
a_d4 [dn icp4] dn4 gate_and
a_cpi [up0 dn0 up1 dn1 up2 dn2 up3 dn3 up4 dn4]
+ [up0_an dn0_an up1_an dn1_an up2_an dn2_an up3_an dn3_an up4_an dn4_an] to_ana
Ncp0 up0_an dn0_an pre_on pre_sel vctrl 0 cpf0
Ncp1 up1_an dn1_an 0 0 vctrl 0 cpf1
Ncp2 up2_an dn2_an 0 0 vctrl 0 cpf2
Ncp3 up3_an dn3_an 0 0 vctrl 0 cpf3
Ncp4 up4_an dn4_an 0 0 vctrl 0 cpf4

* preset select: 01 pre_lo, 10 pre_v, 11 pre_hi, 00 released
a_pre [preset1 preset0] [p1 p0] to_ana
Bpre_sel pre_sel 0 v = v(p1) > {vdd/2} ? (v(p0) > {vdd/2} ? {pre_hi} : {pre_v}) : {pre_lo}
Bpre_on  pre_on 0 v = (v(p1) > {vdd/2} || v(p0) > {vdd/2}) ? {vdd} : 0

* line pinned at a rail through 10 ohm
a_pin [pin_low pin_high done] [pin_low_an pin_high_an done_an] to_ana
Bpin vctrl 0 i = v(pin_low_an) / {vdd} * v(vctrl) / 10
+ + v(pin_high_an) / {vdd} * (v(vctrl) - {vdd}) / 10

.model line redmul_line d0_0={line_d0_0} k_0={line_k_0} v0_0={line_v0_0}
+ d0_1={line_d0_1} k_1={line_k_1} v0_1={line_v0_1} d0_2={line_d0_2} k_2={line_k_2}
+ v0_2={line_v0_2} d0_3={line_d0_3} k_3={line_k_3} v0_3={line_v0_3} kr={line_kr}
+ fmux={line_fmux} vdd={vdd}
.model cpf0 redmul_cpf icp=5u  mis={cp_mis} ileak={cp_leak} c={cp_c} vlo={cp_vlo}
+ vhi={cp_vhi} rpre={cp_rpre} vdd={vdd}
.model cpf1 redmul_cpf icp=10u mis={cp_mis} ileak=0 c=0 vlo={cp_vlo} vhi={cp_vhi} vdd={vdd}
.model cpf2 redmul_cpf icp=20u mis={cp_mis} ileak=0 c=0 vlo={cp_vlo} vhi={cp_vhi} vdd={vdd}
.model cpf3 redmul_cpf icp=40u mis={cp_mis} ileak=0 c=0 vlo={cp_vlo} vhi={cp_vhi} vdd={vdd}
.model cpf4 redmul_cpf icp=80u mis={cp_mis} ileak=0 c=0 vlo={cp_vlo} vhi={cp_vhi} vdd={vdd}
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_ana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=20p t_fall=20p)
.model to_ana_ref dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=50p t_fall=50p)
.model refbuf d_buffer(rise_delay={2*t_gate} fall_delay={2*t_gate} input_load=0)
.model ls d_buffer(rise_delay={t_ls} fall_delay={t_ls} input_load=0)
.model gate_and d_and(rise_delay=1p fall_delay=1p input_load=0)

* 10 ps steps: the logic needs the counts and signs, not the picoseconds
.tran 10p {tstop} 0 10p

.control
pre_osdi ../build/osdi/line.osdi
pre_osdi ../build/osdi/cpf.osdi
set num_threads=1
if $?run_tstop
  alterparam tstop = $run_tstop
  reset
end
stop when v(done_an) > 0.9
run
.endc
.end
