* pd: window-gated phase-frequency detector, harmonic lock detector (HLD), steering and retiming.
* Ports: vdd vreg vss refd fb win en up dn slow_q lag_q far_q (doc/blocks.md).
*
* Replica paths: refd (vdd level) and fb (vreg level) each pass a copy of the input mux, its first
* NAND (nand2l, enable tied high) and its output pair (other input high), so ra and fa rise when the
* two edges would reach A; then an ls fed true and complement (the complement from an invl) into vdd.
* Both paths are alike, so their delay (about 1 ns at vreg 0.9 V) cancels, and the swing difference
* of the two inputs is reproduced as the mux has it. win passes the same path (winr): the window as
* the detector's delayed clocks see it. winp = win | winr opens with win and shuts one replica path
* after it, so a window that shuts soon after the compared edges never cuts their delayed copies.
* After each ls one dinv feeds two equal dinv branches, so both detector flops see equal clock paths.
*
* Detector: two pd_pfdff flops set by the reference (UP) and by fb (DN), cleared by pd_oai21:
* rst = (UP & DN) | !winp in one gate from the flops' fast active-low nodes. rst is held while winp is
* low, so each flop acts as one with d = win: only edges inside the window set it. Minimum pulses are
* three gates (reset, then x and y inside the flop): no dead zone.
*
* HLD: a pd_dffr clocked by the reference's replica edge (ckl, the UP flop's timing) with
* d = !winp | Detect: a window not yet open there sets Detect, which holds through the compared edge
* (d stays high) and is cleared by a pulse on the next falling edge of winp (the window that follows
* has shut and its pulses are over), or held clear by en low. Sampling at the replica edge makes the
* HLD and the UP flop judge the same instant: either UP catches the reference edge or Detect is set.
* Steering: up = en & (UP | DN & Detect), dn = en & DN & !Detect.
*
* Flags: lag = no window yet, or fb's replica level still low, at the reference's replica edge (the
* reference came first). far = DN already set four inverters after that edge, or UP set and DN not
* yet eight inverters after it: fb or the reference early by about 100 ps (the bench prints far
* against the error). Three pd_dffr clocked by refd itself (two inverters) retime Detect, lag and far: the
* outputs change about 0.2 ns after refd rises and give the state of the window compared at the
* previous reference edge (the flags are made about 1 ns after it), with a whole period to settle.
*
* Wire estimates: 1 fF for a net inside a cell row, 2 fF for a net with three or more loads or
* running between the replica paths and the vdd logic, 3 fF on the clock nets and the outputs.
.subckt pd vdd vreg vss refd fb win en up dn slow_q lag_q far_q

* ---- replica paths (vreg domain, then ls into vdd); reference and fb alike --------------------
XNR vreg vss refd vreg ran nand2l       $ the mux's first NAND, enable input tied high
XAR0 vreg vss ran vreg ra nand2l        $ the mux's output pair (two NANDs, inputs swapped), other
XAR1 vreg vss vreg ran ra nand2l        $ input high: ra is A's copy
XIR vreg vss ra rab invl                $ complement for the ls
XLR vdd vreg vss ra rab rr ls           $ rr rises with refd
XNF vreg vss fb vreg fan nand2l
XAF0 vreg vss fan vreg fa nand2l
XAF1 vreg vss vreg fan fa nand2l
XIF vreg vss fa fab invl
XLF vdd vreg vss fa fab rf ls           $ rf rises with fb
XNW vreg vss win vreg wan nand2l        $ win through the same path: winr is win as the pd's clocks see it
XAW0 vreg vss wan vreg wa nand2l
XAW1 vreg vss vreg wan wa nand2l
XIW vreg vss wa wab invl
XLW vdd vreg vss wa wab winr ls
XWIN vdd vss win winr winpb dnor2       $ winp = win | winr: opens with win, shuts a replica path later
XWINP vdd vss winpb winp dinv4          $ four gates and the wire across the block
Cw_ran ran vss 1f $ wire estimate
Cw_ra ra vss 1f $ wire estimate
Cw_rab rab vss 1f $ wire estimate
Cw_fan fan vss 1f $ wire estimate
Cw_fa fa vss 1f $ wire estimate
Cw_fab fab vss 1f $ wire estimate
Cw_rr rr vss 2f $ wire estimate
Cw_rf rf vss 2f $ wire estimate
Cw_wan wan vss 1f $ wire estimate
Cw_wa wa vss 1f $ wire estimate
Cw_wab wab vss 1f $ wire estimate
Cw_winr winr vss 1f $ wire estimate
Cw_winpb winpb vss 1f $ wire estimate
Cw_winp winp vss 3f $ wire estimate

* ---- clock branches: one inverter, then two equal branches on each side ------------------------
XB1R vdd vss rr rrb dinv
XB2R vdd vss rrb ckr dinv               $ UP flop alone
XB3R vdd vss rrb ckl dinv               $ Detect, sign and far flops
XB1F vdd vss rf rfb dinv
XB2F vdd vss rfb ckf dinv               $ DN flop alone
XB3F vdd vss rfb rfd dinv               $ fb's level for the sign flop (mirrors XB3R)
Cw_rrb rrb vss 1f $ wire estimate
Cw_rfb rfb vss 1f $ wire estimate
Cw_ckr ckr vss 2f $ wire estimate
Cw_ckf ckf vss 2f $ wire estimate
Cw_ckl ckl vss 3f $ wire estimate
Cw_rfd rfd vss 2f $ wire estimate

* ---- detector ------------------------------------------------------------------------------------
XUP vdd vss ckr rst upq upn pd_pfdff   $ set by the reference
XDN vdd vss ckf rst dnq dnn pd_pfdff   $ set by fb
XRST vdd vss upn dnn winp rst pd_oai21  $ rst = both set (upn and dnn low), or window shut: one gate
XUT vdd vss upq upt dinv                $ UP for the far gate, one gate later
XUD vdd vss upq det t1d dnand2          $ dummy: loads upq as XT1 loads dnq
XDT vdd vss dnq dnb dinv                $ DN for the far gate, two gates later
XDT2 vdd vss dnb dnt dinv
Cw_upq upq vss 1f $ wire estimate
Cw_dnq dnq vss 1f $ wire estimate
Cw_upn upn vss 1f $ wire estimate
Cw_dnn dnn vss 1f $ wire estimate
Cw_upt upt vss 1f $ wire estimate
Cw_dnb dnb vss 1f $ wire estimate
Cw_dnt dnt vss 1f $ wire estimate
Cw_t1d t1d vss 1f $ wire estimate
Cw_rst rst vss 2f $ wire estimate

* ---- harmonic lock detector -----------------------------------------------------------------------
XDD vdd vss detb winp dd dnand2         $ d = !winp | Detect: set by a shut window, then holds
XDET vdd vss dd ckl rdet det detb pd_dffr
* clear pulse on winp's falling edge: winp low while its copy five inverters later is still high
XW1 vdd vss winp w1 dinv
XW2 vdd vss w1 w2 dinv
XW3 vdd vss w2 w3 dinv
XW4 vdd vss w3 w4 dinv
XW5 vdd vss w4 w5 dinv
XW6 vdd vss w5 w6 dinv
XWP vdd vss w1 w6 wpb dnand2            $ wpb low for about 0.1 ns after winp falls
XWR vdd vss wpb en rdet dnand2          $ rdet = that pulse, or en low
Cw_dd dd vss 1f $ wire estimate
Cw_det det vss 2f $ wire estimate
Cw_detb detb vss 2f $ wire estimate
Cw_win win vss 2f $ wire estimate
Cw_w1 w1 vss 1f $ wire estimate
Cw_w2 w2 vss 1f $ wire estimate
Cw_w3 w3 vss 1f $ wire estimate
Cw_w4 w4 vss 1f $ wire estimate
Cw_w5 w5 vss 1f $ wire estimate
Cw_w6 w6 vss 1f $ wire estimate
Cw_wpb wpb vss 1f $ wire estimate
Cw_rdet rdet vss 1f $ wire estimate
Cw_en en vss 2f $ wire estimate

* ---- steering and enable ---------------------------------------------------------------------------
XT1 vdd vss dnq det t1 dnand2           $ t1 low when DN is to be steered onto up
XXU vdd vss upn t1 xu dnand2           $ xu = UP | DN & Detect
XXD vdd vss dnn det xd dnor2           $ xd = DN & !Detect
XOU vdd vss xu en uob dnand2            $ two in parallel to drive the output inverter
XOU2 vdd vss xu en uob dnand2
XOD vdd vss xd en dob dnand2
XOD2 vdd vss xd en dob dnand2
XUO vdd vss uob up dinv4                $ up drives the cp's switch gates and the wire to it
XDO vdd vss dob dn dinv4
Cw_t1 t1 vss 1f $ wire estimate
Cw_xu xu vss 1f $ wire estimate
Cw_xd xd vss 1f $ wire estimate
Cw_uob uob vss 1f $ wire estimate
Cw_dob dob vss 1f $ wire estimate
Cw_up up vss 3f $ wire estimate
Cw_dn dn vss 3f $ wire estimate

* ---- sign and far flags, sampled at the replica reference edge ------------------------------------
XLD vdd vss rfd winp ld dnand2           $ ld = !(fb already high & win): reference first
XLAG vdd vss ld ckl vss lag lagb pd_dffr
XC1 vdd vss ckl c1 dinv                 $ delay line for the two far looks
XC2 vdd vss c1 c2 dinv
XC3 vdd vss c2 c3 dinv
XC4 vdd vss c3 c4 dinv
XC5 vdd vss c4 c5 dinv
XC6 vdd vss c5 c6 dinv
XC7 vdd vss c6 c7 dinv
XC8 vdd vss c7 ckd dinv
XF1 vdd vss dnq c4 vss f1 f1b pd_dffr   $ DN already set four inverters after the reference edge:
*                                         fb early by more than DN's clock-to-q less that delay
XF2D vdd vss upt dnt f2d dnor2         $ UP set and DN not yet
XF2 vdd vss f2d ckd vss f2 f2b pd_dffr  $ UP set, DN not, eight inverters later: reference early
XFO vdd vss f1 f2 farb dnor2
Cw_ld ld vss 1f $ wire estimate
Cw_lagb lagb vss 1f $ wire estimate
Cw_f1 f1 vss 1f $ wire estimate
Cw_c1 c1 vss 1f $ wire estimate
Cw_c2 c2 vss 1f $ wire estimate
Cw_c3 c3 vss 1f $ wire estimate
Cw_c4 c4 vss 1f $ wire estimate
Cw_c5 c5 vss 1f $ wire estimate
Cw_c6 c6 vss 1f $ wire estimate
Cw_c7 c7 vss 1f $ wire estimate
Cw_ckd ckd vss 1f $ wire estimate
Cw_f2d f2d vss 1f $ wire estimate
Cw_f2 f2 vss 1f $ wire estimate
Cw_farb farb vss 1f $ wire estimate

* ---- retiming on refd: outputs change only just after a reference edge ---------------------------
XH1 vdd vss refd refb dinv              $ refd's own edge, about 50 ps after the pin, well before
XH2 vdd vss refb ckh dinv               $ Detect, lag and far change at the replica edge
Cw_refb refb vss 1f $ wire estimate
Cw_ckh ckh vss 3f $ wire estimate
XRS vdd vss detb ckh vss srq slow_q pd_dffr
XRL vdd vss lagb ckh vss lrq lag_q pd_dffr
XRF vdd vss farb ckh vss frq far_q pd_dffr
Cw_slow_q slow_q vss 3f $ wire estimate
Cw_lag_q lag_q vss 3f $ wire estimate
Cw_far_q far_q vss 3f $ wire estimate

.ends pd
