* Window-gated phase-frequency detector with harmonic lock detector
*
* refd and fb each pass one copy of mux_in's path (its first gate with the enables held at vreg,
* its output NAND with the other input held high), an invl for the complement, an lsm (sized for
* matching) and two inverters: rr and rf are what the mux saw, delayed alike. The window is win
* itself (the park), with no copy: it opens a replica path ahead of both compared copies and
* after the copy of fb's Nth rise, and shuts with the divider's hand-back, after both. Only
* relative timing matters: the copies' loads differ from the ring's, equally for both.
.subckt pd vdd vreg vss refd fb win en up dn slow_q lag_q far_q

* replica paths
XRA1 vreg vss refd vreg vreg rn nand3l    $ reference: the mux's nr
XRA2 vreg vss vreg rn ra nand2ls          $ output NAND, nr on b as in the ring
XIR vreg vss ra rab invl
XLR vdd vreg vss ra rab rro lsm          $ rr rises with refd
XBR1 vdd vss rro rrb dinv                $ two inverters square the lsm's edge for the flops
XBR2 vdd vss rrb rr dinv2
XFA1 vreg vss fb vreg vss vss fn muxfb    $ fb: the mux's nf, en_fb high, A and en_ref low
XFA2 vreg vss fn vreg fa nand2ls          $ output NAND, nf on a as in the ring
XIF vreg vss fa fab invl
XLF vdd vreg vss fa fab rfo lsm          $ rf rises with fb
XBF1 vdd vss rfo rfb dinv
XBF2 vdd vss rfb rf dinv2
XEW vdd vss en win enwb dnand2           $ the detector's window: win and en
XEI vdd vss enwb enw dinv2
Cw_rn rn vss 1f $ wire estimate
Cw_fn fn vss 1f $ wire estimate
Cw_ra ra vss 1f $ wire estimate
Cw_rab rab vss 1f $ wire estimate
Cw_fa fa vss 1f $ wire estimate
Cw_fab fab vss 1f $ wire estimate
Cw_rro rro vss 1f $ wire estimate
Cw_rrb rrb vss 1f $ wire estimate
Cw_rr rr vss 2f $ wire estimate
Cw_rfo rfo vss 1f $ wire estimate
Cw_rfb rfb vss 1f $ wire estimate
Cw_rf rf vss 2f $ wire estimate
Cw_win win vss 2f $ wire estimate
Cw_enwb enwb vss 1f $ wire estimate
Cw_enw enw vss 3f $ wire estimate: five loads across the block

* decap on vreg beside the replica paths
* Keep vreg up under the injected edge with 3.9 pF here. The reference's replica and the mux's
* reference gates switch only at that edge, and on the regulator's 2 pF alone vreg sagged about
* 10 mV, so the line carried the edge 30 ps slower than its own ones (ss).
XCV vreg vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44

* detector: rr and rf clock the flops directly (equal loads: flop and one dinv each)
XUP vdd vss rr rst upn pd_edgef          $ set by the reference
XDN vdd vss rf rst dnn pd_edgef          $ set by fb
XRS vdd vss upn dnn enw enw rst pd_rst   $ rst = both set, or window shut or en low: one gate
Cw_upn upn vss 1f $ wire estimate
Cw_dnn dnn vss 1f $ wire estimate
Cw_rst rst vss 2f $ wire estimate
Cw_en en vss 2f $ wire estimate

* steering: up = UP | DN & Detect, dn = DN & !Detect, alike from either flop
XQU vdd vss upn upq dinv
XQD vdd vss dnn dnq dinv
XSB vdd vss dnq det sdb dnand2           $ sdb low: DN, steered onto up
XSN vdd vss dnq detb sdn dnand2          $ sdn low: DN, kept on dn
XSX vdd vss upq vdd sux dnand2           $ UP alone through a NAND too
XSY vdd vss upq vss suy dnand2           $ dummy: loads upq as XSB loads dnq, so up and dn rise alike
XOU vdd vss sux sdb upx dnand2x2
XOD vdd vss sdn vdd dnx dnand2x2

* output drivers: two inverters into the pump's 16 um of gate and its wire (about 30 fF)
XBU1 vdd vss upx upb dinv2
XBU2 vdd vss upb up dinv4
XBD1 vdd vss dnx dnb dinv2
XBD2 vdd vss dnb dn dinv4
Cw_upq upq vss 1f $ wire estimate
Cw_dnq dnq vss 1f $ wire estimate
Cw_sdb sdb vss 1f $ wire estimate
Cw_sdn sdn vss 1f $ wire estimate
Cw_sux sux vss 1f $ wire estimate
Cw_suy suy vss 1f $ wire estimate
Cw_upx upx vss 1f $ wire estimate
Cw_dnx dnx vss 1f $ wire estimate
Cw_upb upb vss 1f $ wire estimate
Cw_dnb dnb vss 1f $ wire estimate
Cw_up up vss 3f $ wire estimate
Cw_dn dn vss 3f $ wire estimate

* harmonic lock detector: the window, two dinvd late, sampled two inverters after rr
* The window must lead the reference's copy by about 0.5 ns (tt) to read open, more than the UP
* flop needs to set: a window that opens too late for UP sets Detect, so fb's DN is steered onto up.
XD1 vdd vss enw hd1 dinvd
XD2 vdd vss hd1 hd2 dinvd
XHD vdd vss hd2 c2 clrb det detb pd_hld  $ Detect set by a window shut (or too late) at the reference's copy
XW1 vdd vss enwb w1 dinv                 $ clear pulse: the window shut while its copy three gates later is open
XW2 vdd vss w1 w2 dinv
XW3 vdd vss w2 w3 dinv
XWC vdd vss enwb w3 clrb dnand2
Cw_hd1 hd1 vss 1f $ wire estimate
Cw_hd2 hd2 vss 1f $ wire estimate
Cw_det det vss 2f $ wire estimate
Cw_detb detb vss 2f $ wire estimate
Cw_w1 w1 vss 1f $ wire estimate
Cw_w2 w2 vss 1f $ wire estimate
Cw_w3 w3 vss 1f $ wire estimate
Cw_clrb clrb vss 1f $ wire estimate

* sign and far flags: fb's replica level sampled at the reference's replica edge
XC1 vdd vss rr c1 dinv                   $ reference line: four inverters to the sampling clock
XC2 vdd vss c1 c2 dinv
XC3 vdd vss c2 c3 dinv
XC4 vdd vss c3 ckt dinv2                 $ twice the unit: ckt clocks three flops
XG1 vdd vss rf g1 dinv                   $ fb line: taps g1 (far, reference early), g3 (lag), g4 (far, fb early)
XG2 vdd vss g1 g2 dinv4                  $ four units: its input loads g1, which sets the reference-early look
XG3 vdd vss g2 g3 dinv4                  $ four units: fast into g4
XG4 vdd vss g3 g4 dinv                   $ the fb-early look's tap
XLD vdd vss g3 enwb fbf dnor2            $ fbf = fb through g3 inside a window: a rising d, short setup
XLG vdd vss fbf ckt lagf pd_tspcn        $ lagf = lag: no window, or fb not yet
XPD vdd vss g1 enw fpd dnand2            $ fpd rises as fb passes g1 (or is high, window shut)
XFP vdd vss fpd ckt farp pd_tspcn        $ farp: fb not yet through g1 at ckt: the reference early
XMD vdd vss g4 enw fmd dnand2            $ fmd falls as fb passes g4
XFM vdd vss fmd ckt farm pd_tspcn        $ farm: fb through g4 before ckt: fb early
XFN vdd vss farp farm farb dnor2
XFI vdd vss farb farf dinv               $ farf = far
Cw_c1 c1 vss 1f $ wire estimate
Cw_c2 c2 vss 2f $ wire estimate
Cw_c3 c3 vss 1f $ wire estimate
Cw_ckt ckt vss 2f $ wire estimate
Cw_g1 g1 vss 1f $ wire estimate
Cw_g2 g2 vss 1f $ wire estimate
Cw_g3 g3 vss 1f $ wire estimate
Cw_g4 g4 vss 1f $ wire estimate
Cw_fbf fbf vss 1f $ wire estimate
Cw_fpd fpd vss 1f $ wire estimate
Cw_fmd fmd vss 1f $ wire estimate
Cw_farp farp vss 1f $ wire estimate
Cw_farm farm vss 1f $ wire estimate
Cw_farb farb vss 1f $ wire estimate
Cw_lagf lagf vss 1f $ wire estimate
Cw_farf farf vss 1f $ wire estimate

* retiming on refd's own edge: the outputs change just after a reference edge and give the
* window compared at the previous one (its flags settle a replica path after that edge)
XH1 vdd vss refd refb dinv
XH2 vdd vss refb ckh dinv
XRS1 vdd vss det ckh slow_q tspc
XRL vdd vss lagf ckh lag_q tspc
XRF vdd vss farf ckh far_q tspc
Cw_refb refb vss 1f $ wire estimate
Cw_ckh ckh vss 3f $ wire estimate
Cw_slow_q slow_q vss 3f $ wire estimate
Cw_lag_q lag_q vss 3f $ wire estimate
Cw_far_q far_q vss 3f $ wire estimate
.ends pd
