* pd: window-gated phase-frequency detector, harmonic lock detector (HLD), steering and retiming.
* Ports: vdd vreg vss refd fb win en up dn slow_q lag_q far_q (doc/blocks.md).
*
* Replica paths: refd (vdd level), fb (vreg level) and win each pass an instance of mux_in itself (the
* unused input and its enable tied low, the used enable tied to vdd as divn drives it), then an invl for
* the complement and an ls into vdd, as the ring's own crossings. The compared edges (rr, rf) are copies
* of A whatever mux_in becomes; their delays (about 1 ns at vreg 0.9 V) cancel. winr is win as the
* delayed clocks see it: winp = win | winr opens with win and shuts one replica path after it.
*
* Detector: two pd_edge flops, set by rr (UP) and rf (DN), cleared by pd_rst in one gate:
* rst = (UP & DN) | !winp | !en. rst is held while the window is shut (flops act as d = win) and while en
* is low (up = dn = 0). Minimum pulses are three gates (rst, then x and yn inside the flop).
*
* HLD: pd_hld samples win on refd's own rising edge (ckh, two inverters): win low there (the Nth edge has
* not come) sets Detect, which nothing but clrb clears: a pulse on winp's falling edge, after the
* following window has shut as the flops see it. Detect is set about 1 ns before the compared edges'
* copies reach the flops, so they are steered from their start. Steering: up = UP | DN & Detect,
* dn = DN & !Detect.
*
* Flags: one sampling clock, ckt (rr after four inverters), and fb's replica level along its own line
* (rf, then g1 ... g4). Three pd_tspcn flops, each fed through one gate with winp (a shut window gives
* lag = 1, far = 0): lag = fb not yet through g3; far = fb not yet through g1 (the reference early) or
* already through g4 (fb early). The taps differ because a TSPC flop needs more setup for a falling d
* than for a rising one: the fb-early look, whose d falls as fb comes, takes a later tap, and the
* loads on g1 (XG2) and g2 (XG3) trim the two looks (thresholds: tb/pd.sp's far_* and lag_*). Three
* tspc on ckh retime Detect, lag and far: the outputs change about 0.3 ns after refd rises and give the
* window compared at the previous reference edge.
*
* Wire estimates: 1 fF for a net inside a cell row, 2 fF for a net with three or more loads or
* running between the replica paths and the vdd logic, 3 fF on the clock nets and the outputs.
.subckt pd vdd vreg vss refd fb win en up dn slow_q lag_q far_q

* ---- replica paths: mux_in itself, then invl and ls, for the reference, fb and the window ---------
XMR vreg vss refd vss vdd vss ra mux_in  $ reference path: en_ref high, fb and en_fb low
XIR vreg vss ra rab invl                 $ complement for the ls
XLR vdd vreg vss ra rab rr ls            $ rr rises with refd
XMF vreg vss vss fb vss vdd fa mux_in    $ fb path: en_fb high, refd and en_ref low
XIF vreg vss fa fab invl
XLF vdd vreg vss fa fab rf ls            $ rf rises with fb
XMW vreg vss win vss vdd vss wa mux_in   $ win through the reference's path
XIW vreg vss wa wab invl
XLW vdd vreg vss wa wab winr ls
XWN vdd vss win winr winpb dnor2         $ winp = win | winr: opens with win, shuts a replica path later
XWP vdd vss winpb winp dinv2             $ twice the unit: five loads and the wire across the block
Cw_ra ra vss 1f $ wire estimate
Cw_rab rab vss 1f $ wire estimate
Cw_fa fa vss 1f $ wire estimate
Cw_fab fab vss 1f $ wire estimate
Cw_wa wa vss 1f $ wire estimate
Cw_wab wab vss 1f $ wire estimate
Cw_rr rr vss 2f $ wire estimate
Cw_rf rf vss 2f $ wire estimate
Cw_winr winr vss 1f $ wire estimate
Cw_winpb winpb vss 2f $ wire estimate
Cw_winp winp vss 3f $ wire estimate
Cw_win win vss 2f $ wire estimate

* ---- detector: rr and rf clock the flops directly (equal loads: flop and one dinv each) ----------
XUP vdd vss rr rst upn pd_edge           $ set by the reference
XDN vdd vss rf rst dnn pd_edge           $ set by fb
XRS vdd vss upn dnn winp en rst pd_rst   $ rst = both set, window shut or en low: one gate
Cw_upn upn vss 1f $ wire estimate
Cw_dnn dnn vss 1f $ wire estimate
Cw_rst rst vss 2f $ wire estimate
Cw_en en vss 2f $ wire estimate

* ---- steering: up = UP | DN & Detect, dn = DN & !Detect; three gates from either flop, alike ----------
XQU vdd vss upn upq dinv                 $ each flop's yn sees pd_rst and one dinv: equal loads
XQD vdd vss dnn dnq dinv
XSB vdd vss dnq det sdb dnand2           $ sdb low: DN, steered onto up
XSN vdd vss dnq detb sdn dnand2          $ sdn low: DN, kept on dn
XSX vdd vss upq vdd sux dnand2           $ UP alone through a NAND too, so both outputs are
*                                          inverter, NAND, NAND from the flop
XOU vdd vss sux sdb up dnand2x2          $ up = UP | DN & Detect; twice the unit: the cp's gates and wire
XOD vdd vss sdn vdd dn dnand2x2          $ dn = DN & !Detect; the same gate, other input high
Cw_upq upq vss 1f $ wire estimate
Cw_dnq dnq vss 1f $ wire estimate
Cw_sdb sdb vss 1f $ wire estimate
Cw_sdn sdn vss 1f $ wire estimate
Cw_sux sux vss 1f $ wire estimate
Cw_up up vss 3f $ wire estimate
Cw_dn dn vss 3f $ wire estimate

* ---- harmonic lock detector --------------------------------------------------------------------------
XH1 vdd vss refd refb dinv               $ refd's own edge, about 50 ps after the pin
XH2 vdd vss refb ckh dinv
XHD vdd vss win ckh clrb det detb pd_hld $ Detect set by a shut window at the reference edge
XW1 vdd vss winp w1 dinv                 $ clear pulse: winp low while its copy two gates later is high
XW2 vdd vss w1 w2 dinv
XWC vdd vss winpb w2 clrb dnand2         $ clrb low for about three gates after winp falls
Cw_refb refb vss 1f $ wire estimate
Cw_ckh ckh vss 3f $ wire estimate
Cw_det det vss 2f $ wire estimate
Cw_detb detb vss 2f $ wire estimate
Cw_w1 w1 vss 1f $ wire estimate
Cw_w2 w2 vss 1f $ wire estimate
Cw_clrb clrb vss 1f $ wire estimate

* ---- sign and far flags: fb's replica level sampled at the reference's replica edge -------------------
XC1 vdd vss rr c1 dinv                   $ reference line: four inverters to the sampling clock
XC2 vdd vss c1 c2 dinv
XC3 vdd vss c2 c3 dinv
XC4 vdd vss c3 ckt dinv2                  $ twice the unit: ckt clocks three flops
XG1 vdd vss rf g1 dinv                   $ fb line: taps g1 (far, reference early), g3 (lag), g4 (far, fb early)
XG2 vdd vss g1 g2 dinv4                  $ four units: its input loads g1, which sets the reference-early look
XG3 vdd vss g2 g3 dinv4                  $ four units: fast into g4
XG4 vdd vss g3 g4 dinv                   $ the fb-early look's tap
XLD vdd vss g3 winpb fbf dnor2           $ fbf = fb through g3 inside a window: it rises as fb
*                                          comes, so the flop sees a rising d (short setup)
XLG vdd vss fbf ckt lagf pd_tspcn        $ lagf = lag: no window, or fb not yet
XPD vdd vss g1 winp fpd dnand2           $ fpd rises as fb passes g1 (or is high, window shut)
XFP vdd vss fpd ckt farp pd_tspcn        $ farp: fb not yet through g1 at ckt: the reference early
XMD vdd vss g4 winp fmd dnand2           $ fmd falls as fb passes g4
XFM vdd vss fmd ckt farm pd_tspcn        $ farm: fb through g4 before ckt: fb early
XFN vdd vss farp farm farb dnor2
XFI vdd vss farb farf dinv               $ farf = far
Cw_c1 c1 vss 1f $ wire estimate
Cw_c2 c2 vss 1f $ wire estimate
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

* ---- retiming on refd: outputs change only just after a reference edge ---------------------------
XRS1 vdd vss det ckh slow_q tspc
XRL vdd vss lagf ckh lag_q tspc
XRF vdd vss farf ckh far_q tspc
Cw_slow_q slow_q vss 3f $ wire estimate
Cw_lag_q lag_q vss 3f $ wire estimate
Cw_far_q far_q vss 3f $ wire estimate

.ends pd
