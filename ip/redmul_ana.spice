* redmul_ana: the REDMUL analog top, every analog block as transistors.
* Blocks and ports as in doc/blocks.md. The logic's codes (band, N, icp, preset, cp_en) are ports;
* benches hold them until the logic is built. Wire loads are estimates for the floorplan of the
* plan (line, muxes and level shifters in one row of about 60 um; divider and detector beside it);
* each is labelled Cw_<net>.
.subckt redmul_ana vdd vss ref_in en preset0 preset1 cp_en band0 band1 nsel0 nsel1 nsel2
+ icp0 icp1 icp2 icp3 icp4 clk_out ref_clk win slow_q lag_q far_q

* bias and supply of the line
Xbias   vdd vss en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Xreg    vdd vss vctrl vcas ibias vreg reg
Xlpf    vctrl vss preset0 preset1 pre_lo pre_v pre_hi vdd lpf
Xcp     vdd vss up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl cp

* reference in
Xrefbuf vdd vss ref_in ref_clk refd refbuf

* the reference for the mux and the detector, from ref_in on a quiet rail of its own
Xrefdly vdd vss vbn ref_in refm refdly

* the ring: A -> line -> tap -> T -> inv -> fb -> mux -> A (one inversion)
Xmuxin  vreg vss refm fb en_ref en_fb A mux_in
Xline   vreg vss vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl
Xmuxtap vreg vss tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv    vreg vss T fb inv

* into the vdd domain: each level shifter is fed true and complement
Xe1b    vreg vss e1 e1b invl
Xls_osc vdd vreg vss T Tb osc ls
Xls_e1  vdd vreg vss e1 e1b e1v ls
Xls_fb  vdd vreg vss fb T fbv ls

* window, detector, output
Xdivn   vdd vss osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win divn
Xpd     vdd vreg vss refm fb win cp_en up dn slow_q lag_q far_q pd
Xobuf   vdd vss osc clk_out obuf

* wire loads between blocks (estimates: about 0.1 fF/um of metal 1-2 plus vias)
Cw_refd  refd  vss 4f   $ refbuf to divn
Cw_refin ref_in vss 2f  $ pad to the reference delay, beside refbuf
Cw_refm  refm  vss 5f   $ reference delay to mux_in and pd, about 40 um
Cw_fb    fb    vss 3f   $ inv to mux_in, pd and ls_fb, about 25 um
Cw_T     T     vss 2f   $ mux_tap to inv and ls_osc
Cw_Tb    Tb    vss 2f   $ mux_tap to ls_osc
Cw_e1b   e1b   vss 1f   $ local to ls_e1
Cw_osc   osc   vss 5f   $ ls_osc to divn and obuf, about 40 um
Cw_e1v   e1v   vss 3f   $ ls_e1 to divn
Cw_fbv   fbv   vss 3f   $ ls_fb to divn
Cw_en_fb en_fb vss 4f   $ divn to mux_in
Cw_en_rf en_ref vss 4f  $ divn to mux_in
Cw_win   win   vss 5f   $ divn to pd and the logic
Cw_up    up    vss 3f   $ pd to cp
Cw_dn    dn    vss 3f   $ pd to cp
Cw_vbn   vbn   vss 10f  $ bias to cp and the line's starve gates, long
Cw_vbp   vbp   vss 5f   $ bias to cp
Cw_ib    ibias vss 3f   $ bias to reg
Cw_vcas  vcas  vss 3f   $ bias to reg
Cw_prelo pre_lo vss 3f  $ bias to lpf
Cw_prev  pre_v vss 3f   $ bias to lpf
Cw_prehi pre_hi vss 3f  $ bias to lpf
Cw_rclk  ref_clk vss 5f $ refbuf to the logic
.ends redmul_ana
