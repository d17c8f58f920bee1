* divn: divide-by-N of the ring and the reference window, vdd domain, clocked by the ring itself.
*
* 1. A 5-bit synchronous counter c[4:0] of tspc flops advances on each falling edge of e1v (each
*    rising edge of A) and is loaded with 0 while the window is open, so the injected edge counts as
*    the first. armed = (c = N - 1) is itself a tspc flop, loaded with (c = N - 2) and not wq: it
*    settles one clock-to-q after the falling edge instead of after the whole compare.
* 2. The window latch wq is set by e1v rising while armed (one NAND from e1v: set = armed . e1v) and
*    cleared by e1v rising while not armed; armed only changes while e1v is low, so the pair acts as
*    a flop sampling armed on the rising edge of e1v, two gates from e1v to wq. wq rises on the Nth
*    falling edge of A; en_fb = !(wq . done_b . clr_b) falls and parks A low (en_ref is 0).
* 3. en_ref = NOR(en_fb, w), w = NOR(refd_b, en_ref): a latch set only while the window is open and
*    refd is low, so only a rising reference edge ever enters the ring.
* 4. clr = en_ref . !e1v . fbv: the injected edge has been seen and fb is high. clr raises en_fb at
*    once (make before break: en_ref falls one NOR later, while fb and refd are both high) and sets
*    the done latch, which holds the window shut until the next rising edge of e1v clears wq.
*    The counter is cleared by wq (high from the window's opening to the next rising edge of e1v,
*    which covers the injected edge), so the fan-out of the counter stays off win and en_fb.
* N is taken from nsel[2:0] (0..5 = 4, 5, 8, 10, 16, 20) by three static flops on the rising edge of
* win, and decoded to K = N - 2 (2, 3, 6, 8, 14, 18; codes 6 and 7 give 14 and 24, which still wrap).
* From any power-up state the counter reaches N - 1 within 32 edges and the cycle starts: no reset.
* osc (the level-shifted tap) is not used: e1v carries the same edges one stage earlier. Port kept.
* Counter flops are dynamic while the ring is parked (clock low): they are reloaded by the injected
* edge, so their held state is never used. The window latch and the N register are static.
.subckt divn vdd vss osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win

* ---- clocks: e1v sees a dinv2 and two NAND2 inputs, about 12 fF on the ls output
Xck0  vdd vss e1v e1vb dinv2                  $ e1v_b: clr input (one stage) and clock tree input
Xck1  vdd vss e1vb e1vt dinv
Xck2  vdd vss e1vt ckc dinv4                  $ counter clock = !e1v, 6 tspc flops (about 40 fF)

* ---- counter: D_k = NOR(wint, XNOR(c_k, carry_k)) = not wq and (c_k xor carry_k)
Xd0   vdd vss wint c0 d0 dnor2                $ bit 0 toggles: D0 = !(wq + c0)
Xf0   vdd vss d0 ckc c0 tspc
Xx1   vdd vss c1 c0 x1 dxnor2
Xd1   vdd vss wint x1 d1 dnor2
Xf1   vdd vss d1 ckc c1 tspc
Xk2b  vdd vss c1 c0 k2b dnand2                $ carry into bit 2 = c0 c1
Xk2   vdd vss k2b k2 dinv
Xx2   vdd vss c2 k2 x2 dxnor2
Xd2   vdd vss wint x2 d2 dnor2
Xf2   vdd vss d2 ckc c2 tspc
Xk3b  vdd vss c2 c1 c0 k3b dnand3             $ carry into bit 3 = c0 c1 c2
Xk3   vdd vss k3b k3 dinv
Xx3   vdd vss c3 k3 x3 dxnor2
Xd3   vdd vss wint x3 d3 dnor2
Xf3   vdd vss d3 ckc c3 tspc
Xh23  vdd vss c3 c2 h23b dnand2               $ carry into bit 4 = NOR(!(c0 c1), !(c2 c3)): two levels
Xk4   vdd vss h23b k2b k4 dnor2
Xx4   vdd vss c4 k4 x4 dxnor2
Xd4   vdd vss wint x4 d4 dnor2
Xf4   vdd vss d4 ckc c4 tspc

* ---- armed <= (c = K) and not wq, K = N - 2 from the N register
Xe0   vdd vss c0 kk0 e0 dxnor2
Xe1   vdd vss c1 kk1 e1 dxnor2
Xe2   vdd vss c2 kk2 e2 dxnor2
Xe3   vdd vss c3 kk3 e3 dxnor2
Xe4   vdd vss c4 kk4 e4 dxnor2
Xg1   vdd vss e0 e1 e2 g1b dnand3
Xg2   vdd vss e3 e4 wqb g2b dnand3            $ no armed while wq is high
Xga   vdd vss g1b g2b ad dnor2
Xfa   vdd vss ad ckc armed tspc
Xab   vdd vss armed armedb dinv

* ---- window
Xws   vdd vss e1v armed setb dnand2          $ set wq: e1v rises while armed (e1v next to y)
Xwr0  vdd vss e1v armedb rstb dnand2         $ clear wq: e1v rises while not armed
Xwq   vdd vss setb wqb wq dnand2x2           $ wq latch; wq fans out to four gates
Xwqb  vdd vss rstb wq wqb dnand2
Xwc   vdd vss wqb wint dinv                  $ wq buffered for the counter's clear (five NORs)
Xclr  vdd vss e1vb en_ref fbv clrb dnand3     $ clr = injected edge seen (en_ref, e1v low) and fbv high
Xdn   vdd vss clrb doneb done dnand2          $ done latch: set by clr ...
Xdnb  vdd vss wq done doneb dnand2            $ ... cleared while wq is low
Xwin  vdd vss clrb wq doneb en_fb dnand3x2    $ en_fb = !win; clr acts in one gate (a next to y)
Xwo   vdd vss en_fb win dinv2                 $ win to pd (its PFD flops take D = win before the reference edge)
Xwn   vdd vss en_fb wckn dinv                $ win again, clock of the N register only (not time critical)
Xrb   vdd vss refd refdb dinv
Xer   vdd vss en_fb wr en_ref dnor2x2         $ en_ref latch: set while the window is open and refd low,
Xwr   vdd vss refdb en_ref wr dnor2           $ held through the reference edge, cleared by en_fb

* ---- N register (taken when win rises) and K = N - 2 decode
Xn0   vdd vss nsel0 wckn n0 n0b dffs
Xn1   vdd vss nsel1 wckn n1 n1b dffs
Xn2   vdd vss nsel2 wckn n2 n2b dffs
Xq0b  vdd vss n0 n1b n2b kk0b dnand3          $ K0 = code 1
Xq0   vdd vss kk0b kk0 dinv
Xq1   vdd vss n1 n0 kk1 dnand2                $ K1 = not code 3 (and 7)
Xq2a  vdd vss n1 n2 t12 dnor2
Xq2   vdd vss n0 t12 kk2 dnor2                $ K2 = codes 2, 4 (and 6)
Xq3a  vdd vss n2 n0b t20 dnand2
Xq3   vdd vss kk1 t20 kk3 dnand2              $ K3 = codes 3, 4 (and 7)
Xq4b  vdd vss n2 n0 kk4b dnand2
Xq4   vdd vss kk4b kk4 dinv                   $ K4 = code 5 (and 7)

* ---- estimated wire loads (local routing in a block of about 40 x 30 um)
Cw_e1vb  e1vb  vss 1.5f $ wire estimate
Cw_e1vt  e1vt  vss 3f   $ wire estimate
Cw_ckc   ckc   vss 8f   $ wire estimate: clock spine to six flops
Cw_c0    c0    vss 3f   $ wire estimate
Cw_c1    c1    vss 3f   $ wire estimate
Cw_c2    c2    vss 3f   $ wire estimate
Cw_c3    c3    vss 3f   $ wire estimate
Cw_c4    c4    vss 2f   $ wire estimate
Cw_d0    d0    vss 1f   $ wire estimate
Cw_d1    d1    vss 1f   $ wire estimate
Cw_d2    d2    vss 1f   $ wire estimate
Cw_d3    d3    vss 1f   $ wire estimate
Cw_d4    d4    vss 1f   $ wire estimate
Cw_x1    x1    vss 1f   $ wire estimate
Cw_x2    x2    vss 1f   $ wire estimate
Cw_x3    x3    vss 1f   $ wire estimate
Cw_x4    x4    vss 1f   $ wire estimate
Cw_k2b   k2b   vss 1.5f $ wire estimate
Cw_k2    k2    vss 1f   $ wire estimate
Cw_k3b   k3b   vss 1f   $ wire estimate
Cw_k3    k3    vss 1f   $ wire estimate
Cw_h23b  h23b  vss 1f   $ wire estimate
Cw_k4    k4    vss 1f   $ wire estimate
Cw_e0    e0    vss 1f   $ wire estimate
Cw_e1    e1    vss 1f   $ wire estimate
Cw_e2    e2    vss 1f   $ wire estimate
Cw_e3    e3    vss 1f   $ wire estimate
Cw_e4    e4    vss 1f   $ wire estimate
Cw_g1b   g1b   vss 1f   $ wire estimate
Cw_g2b   g2b   vss 1f   $ wire estimate
Cw_ad    ad    vss 1f   $ wire estimate
Cw_armed armed vss 1.5f $ wire estimate
Cw_armb  armedb vss 1f  $ wire estimate
Cw_setb  setb  vss 1f   $ wire estimate
Cw_rstb  rstb  vss 1f   $ wire estimate
Cw_wq    wq    vss 2f   $ wire estimate
Cw_wqb   wqb   vss 1.5f $ wire estimate
Cw_clrb  clrb  vss 1.5f $ wire estimate
Cw_done  done  vss 1f   $ wire estimate
Cw_doneb doneb vss 1f   $ wire estimate
Cw_enfb  en_fb vss 3f   $ wire estimate (inside the block; the run to mux_in is the top's)
Cw_enref en_ref vss 3f  $ wire estimate (inside the block)
Cw_wint  wint  vss 4f   $ wire estimate: to five counter NORs
Cw_win   win   vss 2f   $ wire estimate (inside the block)
Cw_wckn wckn vss 3f   $ wire estimate: to three flops
Cw_refdb refdb vss 1f   $ wire estimate
Cw_wr    wr    vss 1f   $ wire estimate
Cw_n0    n0    vss 2f   $ wire estimate
Cw_n1    n1    vss 2f   $ wire estimate
Cw_n2    n2    vss 2f   $ wire estimate
Cw_n0b   n0b   vss 1f   $ wire estimate
Cw_n1b   n1b   vss 1f   $ wire estimate
Cw_n2b   n2b   vss 1f   $ wire estimate
Cw_kk0b  kk0b  vss 1f   $ wire estimate
Cw_kk0   kk0   vss 1f   $ wire estimate
Cw_kk1   kk1   vss 1.5f $ wire estimate
Cw_t12   t12   vss 1f   $ wire estimate
Cw_kk2   kk2   vss 1f   $ wire estimate
Cw_t20   t20   vss 1f   $ wire estimate
Cw_kk3   kk3   vss 1f   $ wire estimate
Cw_kk4b  kk4b  vss 1f   $ wire estimate
Cw_kk4   kk4   vss 1f   $ wire estimate
.ends divn
