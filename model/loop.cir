* REDMUL MDLL loop on behavioural blocks: line, mux_in, divn, pd with HLD, cp and capacitor.
* Default: N = 10 (code 3), 50 MHz reference, 500 MHz, band 0, line 5% slow at start.
* The ring (mux_in, vcdl, mux_tap, inv) is one continuous-time block, line.va; the
* divider and the pd are XSPICE logic on vdd, joined to it by bridges.
* model/run_loop.py runs it, setting each start by ngspice variables (-D start_vctrl,
* start_launch, start_ncyc, start_mis, start_leak, wrfile). Needs build/osdi/line.osdi
* and cpf.osdi (make osdi); paths are relative to this file.
.include params_tt.inc
.include divn.cir
.include pd.cir

.param vdd = 1.8
.param fref = 50meg
.param ncyc = 80                $ reference cycles simulated
.param nsel0 = 1  nsel1 = 1  nsel2 = 0     $ N code 3: N = 10
.param band0 = 0  band1 = 0
.param vctrl0 = 0.9684          $ start: line 5% slow (D = 1.05 ns)
.param t_ref0 = 2n              $ first rising reference edge
.param t_launch = 3.3n          $ ring released (sets the first window's phase)
.param t_en = 30n               $ preset released and pd enabled

.option method=trap
.ic v(vctrl) = {vctrl0}

* reference: a source with 50 ps edges behind 50 ohm, squared by refbuf
Vref  ref_src 0 pulse(0 {vdd} {t_ref0} 50p 50p {0.5/fref - 50p} {1/fref})
Rref  ref_src ref_in 50
Cref  ref_in 0 20f
a_rin [ref_in] [ref_clk] to_dig
a_rb  ref_clk refd refbuf

* static controls
Vn0  nsel0_a 0 {vdd*nsel0}
Vn1  nsel1_a 0 {vdd*nsel1}
Vn2  nsel2_a 0 {vdd*nsel2}
Vb0  band0 0 {vdd*band0}
Vb1  band1 0 {vdd*band1}
a_ns [nsel0_a nsel1_a nsel2_a] [nsel0 nsel1 nsel2] to_dig
* start: the ring is released at t_launch (the sequencer's start); preset to vctrl0
* until t_en, when the pd is enabled
Vrun run_a 0 pulse(0 {vdd} {t_launch} 20p 20p 1 2)
Ven  en_a  0 pulse(0 {vdd} {t_en} 20p 20p 1 2)
Vpre pre_a 0 pulse({vdd} 0 {t_en} 20p 20p 1 2)
Vpv  pre_v 0 {vctrl0}
a_ctl [run_a en_a] [run en] to_dig

* the ring: mux_in -> vcdl -> mux_tap -> inv -> fb -> mux_in, all in line.va
a_run [en_fb run] en_fbr gate_and
a_lr  [refd] [refd_an] to_ana_ref
a_li  [en_ref en_fbr] [en_ref_an en_fb_an] to_ana
Nline vctrl band0 band1 refd_an en_ref_an en_fb_an a_an e1_an t_an fb_an 0 line
a_lo  [e1_an t_an fb_an] [e1 t fb] to_dig
* level shifters into vdd
a_ls1 e1 e1v ls
a_ls2 fb fbv ls
a_ls3 t  osc ls

Xdiv  osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win divn
Xpd   refd fb win en up dn slow_q lag_q far_q pd
a_cpi [up dn] [up_an dn_an] to_ana
Ncp   up_an dn_an pre_a pre_v vctrl 0 cpf

* probes for the run's figures (equal bridges: their delays cancel); A is the line's own
a_prb [refd fb win up dn en_ref slow_q lag_q far_q]
+ [refd_p fb_p win_p up_p dn_p en_ref_p slow_p lag_p far_p] to_ana
.save v(refd_p) v(a_an) v(fb_p) v(win_p) v(up_p) v(dn_p) v(en_ref_p)
+ v(slow_p) v(lag_p) v(far_p) v(vctrl)

.model line redmul_line d0_0={line_d0_0} k_0={line_k_0} v0_0={line_v0_0}
+ d0_1={line_d0_1} k_1={line_k_1} v0_1={line_v0_1} d0_2={line_d0_2} k_2={line_k_2}
+ v0_2={line_v0_2} d0_3={line_d0_3} k_3={line_k_3} v0_3={line_v0_3} kr={line_kr}
+ fmux={line_fmux} vdd={vdd}
.model cpf redmul_cpf icp={cp_icp} mis={cp_mis} ileak={cp_leak} c={cp_c} vlo={cp_vlo}
+ vhi={cp_vhi} rpre={cp_rpre} vdd={vdd}
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_ana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=20p t_fall=20p)
.model to_ana_ref dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=2p t_fall=2p)
.model refbuf d_buffer(rise_delay={2*t_gate} fall_delay={2*t_gate} input_load=0)
.model ls d_buffer(rise_delay={t_ls} fall_delay={t_ls} input_load=0)
.model gate_and d_and(rise_delay=1p fall_delay=1p input_load=0)

* 2 ps steps: the adc bridges place an edge at the first step past its crossing
.tran 2p {ncyc/fref} 0 2p

.control
pre_osdi ../build/osdi/line.osdi
pre_osdi ../build/osdi/cpf.osdi
set num_threads=1
* the saved vectors as text for model/measure.py read_wrdata: one time column, named
* columns, 12 digits (the default 9 leave 10 fs of time at 1.6 us, near the smallest steps)
set wr_singlescale
set wr_vecnames
set numdgt=17
if $?start_vctrl
  alterparam vctrl0 = $start_vctrl
end
if $?start_launch
  alterparam t_launch = $start_launch
end
if $?start_ncyc
  alterparam ncyc = $start_ncyc
end
if $?start_mis
  alterparam cp_mis = $start_mis
end
if $?start_leak
  alterparam cp_leak = $start_leak
end
reset
run
if $?wrfile
else
  set wrfile = loop.txt
end
wrdata $wrfile v(refd_p) v(a_an) v(fb_p) v(win_p) v(up_p) v(dn_p) v(en_ref_p) v(slow_p) v(lag_p) v(far_p) v(vctrl)
.endc
.end
