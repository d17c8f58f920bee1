* Reference path bench

.include ip/bias.spice
.include ip/reg.spice
.include ip/lpf.spice
.include ip/refbuf.spice
.include ip/refdly.spice
.include ip/mux_in.spice
.include ip/divn.spice
.include ip/pd.spice

.param tref=10n

* supplies, enable, codes (preset to pre_v, N = 4) through 200 ohm as from the logic
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 200
Vp1 p1s 0 {vdd}
Rp1 p1s preset1 200
Rp0 preset0 0 200
Rn0 nsel0 0 200
Rn1 nsel1 0 200
Rn2 nsel2 0 200

* reference from the pad: 50 ohm, 200 ps edges, 50 fF at the pin
Vref refs 0 pulse(0 {vdd} 2n 200p 200p {tref/2 - 200p} {tref})
Rref refs ref_in 50
Cpad ref_in 0 50f

* bias, regulator and filter as in the IP; 10 kOhm stands for the ring's current
Xbias vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Xreg vdd 0 vctrl vcas ibias vreg reg
Xlpf vctrl 0 preset0 preset1 pre_lo pre_v pre_hi vdd lpf
Rring vreg 0 10k

* the reference path
Xrefbuf vdd 0 ref_in ref_clk refd refbuf
Xrefdly vdd 0 vbn ref_in refm refdly
Clogic ref_clk 0 20f

* refm's loads: the mux and the detector, with fb held low, en_ref low and the window shut
Xmuxin vreg 0 refm fb en_ref_m en_fb_m A mux_in
Ren_ref en_ref_m 0 200
Vfb_m en_fb_s 0 {vdd}
Ren_fb en_fb_s en_fb_m 200
Rfb fb 0 200
Xpd vdd vreg 0 refm fb win cp_en up dn slow_q lag_q far_q pd
Rwin win 0 200
Rcp cp_en 0 200
Cup up 0 30f
Cdn dn 0 30f
Cslow slow_q 0 5f
Clag lag_q 0 5f
Cfar far_q 0 5f
CA A 0 10f

* refd's load and the entry guard: divn with fb still
Xdivn vdd 0 osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win_d divn
Rosc osc 0 200
Re1v e1v 0 200
Rfbv fbv 0 200
Cen_fb en_fb 0 4f
Cen_ref en_ref 0 4f
Cwin_d win_d 0 5f

* wire estimates, as in redmul_ana
Cw_refd refd 0 4f
Cw_refin ref_in 0 2f
Cw_refm refm 0 5f
Cw_rclk ref_clk 0 5f
Cw_vbn vbn 0 10f
Cw_ib ibias 0 3f
Cw_vcas vcas 0 3f
Cw_prelo pre_lo 0 3f
Cw_prev pre_v 0 3f
Cw_prehi pre_hi 0 3f

.option method=trap
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12

* run 16 reference cycles; tb/refpath.py judges the last 10
save v(ref_in) v(refd) v(xdivn.refok) v(refm) v(xrefdly.vrq)
tran 5p 160n 0 10p
wrdata refpath.txt v(ref_in) v(refd) v(xdivn.refok) v(refm) v(xrefdly.vrq)
.endc
.end
