* divn: divide-by-N of the ring and the reference window, vdd domain, clocked by the ring itself.
*
* 1. A 5-bit ripple counter of tspct toggle flops advances on each falling edge of e1v (each rising
*    edge of A): bit 0 is clocked by !e1v, bit k by the fall of bit k-1. armed = (count = N - 1) is a
*    tspc flop on !e1v loaded with match, where match = the count holds every 1 of L + N - 2 (6, 7,
*    10, 12, 18, 22). armed holds the counter at its load value L = 4 (bits 0, 1, 3, 4 reset to 0,
*    bit 2 stored inverted so that its reset reads 1) from the Nth edge through the next one, the
*    injected edge, which samples match(L) = 0: armed falls just after that edge, which so counts as
*    the first and leaves the count at L (the count was loaded while the window was open).
*    Counting up from L, the first count that holds those bits is L + N - 2 itself (checked for the
*    six N), so the compare needs only the bits that must be 1, and the states a ripple passes
*    through (subsets of the old count) never match. The counts entered at a match ripple through
*    three bits at most.
* 2. The window latch wq is set by e1v rising while armed (one NAND from e1v: set = armed . e1v) and
*    cleared by e1v rising while not armed; armed only changes while e1v is low, so the pair acts as
*    a flop sampling armed on the rising edge of e1v, two gates from e1v to wq. wq rises on the Nth
*    falling edge of A; en_fb = !(wq . done_b . clr_b) falls and parks A low (en_ref is 0).
* 3. en_ref = NOR(en_fb, w), w = NOR(refd_b, en_ref): a latch set only while the window is open and
*    refd is low, so only a rising reference edge ever enters the ring.
* 4. clr = en_ref . !e1v . fbv: the injected edge has been seen and fb is high. clr raises en_fb at
*    once (make before break: en_ref falls one NOR later, while fb and refd are both high) and sets
*    the done latch, which holds the window shut until the next rising edge of e1v clears wq.
* N is taken from nsel[2:0] (0..5 = 4, 5, 8, 10, 16, 20) by three static latches transparent while
* win is high: the count is then held or at its first edge, below any match (K >= 2), so the new N
* applies to the count that follows. The bits that must be 1 at L + N - 2 are: bit 0 for code 1,
* bit 1 for all codes but 3, bit 2 for n0, bit 3 for n1, bit 4 for n2 (codes 6 and 7 give a pattern
* that still matches 31).
* From any power-up state the counter reaches 31, which matches any pattern, within 32 edges and
* the cycle starts: no reset.
* osc (the level-shifted tap) is not used: e1v carries the same edges one stage earlier. Port kept.
* The counter and armed flops are dynamic: their clocks stop for a reference cycle at most (the
* ring parked, or the high bits between toggles), and the count is reloaded at each window.
.subckt divn vdd vss osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win

* ---- clocks: e1v sees a dinv2, a dinv and two NAND2 inputs, about 14 fF on the ls output
Xck0  vdd vss e1v ckc dinv                    $ ckc = !e1v: two flops (counter bit 0, armed), about 12 fF
Xck1  vdd vss e1v e1vb dinv2                  $ e1v_b for clr alone, so the hand-back does not wait on the clock load

* ---- ripple counter, held at L = 4 while armed is high (reset: armed to the y nodes, armed_b to the qb nodes)
Xc0   vdd vss ckc armed armedb c0 tspct       $ bit 0, q = c0
Xi0   vdd vss c0 c0b dinv                     $ !c0: clock of bit 1 and compare input
Xc1   vdd vss c0b armed armedb c1 tspct       $ bit 1, q = c1
Xi1   vdd vss c1 c1b dinv                     $ !c1: clock of bit 2 and compare input
Xc2   vdd vss c1b armed armedb c2b tspct      $ bit 2 stored inverted: q = !c2 (reset reads c2 = 1); q rises as c2 falls
Xc3   vdd vss c2b armed armedb c3 tspct       $ bit 3, q = c3
Xi3   vdd vss c3 c3b dinv                     $ !c3: clock of bit 4 and compare input
Xc4   vdd vss c3b armed armedb c4 tspct       $ bit 4, q = c4
Xi4   vdd vss c4 c4b dinv                     $ !c4: compare input

* ---- N register (latches open while win is high) and the bits that must be 1 (r0..r4)
Xwp   vdd vss win winb dinv                   $ pass-gate PMOS phase of the latches, off the en_fb path
Xn0   vdd vss nsel0 win winb n0 n0b dlat      $ r2 = n0
Xn1   vdd vss nsel1 win winb n1 n1b dlat      $ r3 = n1
Xn2   vdd vss nsel2 win winb n2 n2b dlat      $ r4 = n2
Xr0   vdd vss n0b n1 n2 r0 dnor3              $ r0 = code 1
Xr1   vdd vss n0 n1 r1 dnand2                 $ r1 = not code 3

* ---- armed <= match; a mismatch is a required bit at 0 (c_k low and r_k high)
Xg1   vdd vss c0b r0 c1b r1 c2b n0 g1 daoi222 $ no mismatch on bits 0..2
Xg2   vdd vss c3b n1 c4b n2 g2 daoi22         $ no mismatch on bits 3, 4
Xad   vdd vss g1 g2 ad dnand2                 $ ad = !match
Xfa   vdd vss ad ckc armedb tspc              $ armed_b, sampled with the count on !e1v rising
Xab   vdd vss armedb armed dinv2              $ armed drives setb and the counter's five reset NMOS

* ---- window
Xws   vdd vss e1v armed setb dnand2          $ set wq: e1v rises while armed (e1v next to y)
Xwr0  vdd vss e1v armedb rstb dnand2         $ clear wq: e1v rises while not armed
Xwq   vdd vss setb wqb wq dnand2x2           $ wq latch; wq drives en_fb's NAND3x2 and two latch gates
Xwqb  vdd vss rstb wq wqb dnand2
Xclr  vdd vss e1vb en_ref fbv clrb dnand3     $ clr = injected edge seen (en_ref, e1v low) and fbv high
Xdn   vdd vss clrb doneb done dnand2          $ done latch: set by clr ...
Xdnb  vdd vss wq done doneb dnand2            $ ... cleared while wq is low
Xwin  vdd vss clrb wq doneb en_fb dnand3x2    $ en_fb = !win; clr acts in one gate (a next to y)
Xwo   vdd vss en_fb win dinv2                 $ win to pd (its PFD flops take D = win before the reference edge)
Xrb   vdd vss refd refdb dinv
Xer   vdd vss en_fb wr en_ref dnor2x2         $ en_ref latch: set while the window is open and refd low,
Xwr   vdd vss refdb en_ref wr dnor2           $ held through the reference edge, cleared by en_fb

* ---- estimated wire loads (local routing in a block of about 30 x 25 um)
Cw_ckc   ckc   vss 3f   $ wire estimate: clock to two flops
Cw_e1vb  e1vb  vss 1f   $ wire estimate
Cw_c0    c0    vss 1f   $ wire estimate
Cw_c0b   c0b   vss 2f   $ wire estimate
Cw_c1    c1    vss 1f   $ wire estimate
Cw_c1b   c1b   vss 2f   $ wire estimate
Cw_c2b   c2b   vss 2f   $ wire estimate
Cw_c3    c3    vss 1f   $ wire estimate
Cw_c3b   c3b   vss 2f   $ wire estimate
Cw_c4    c4    vss 1f   $ wire estimate
Cw_c4b   c4b   vss 1f   $ wire estimate
Cw_winb  winb  vss 2f   $ wire estimate: to three latches
Cw_n0    n0    vss 2f   $ wire estimate
Cw_n1    n1    vss 2f   $ wire estimate
Cw_n2    n2    vss 2f   $ wire estimate
Cw_n0b   n0b   vss 1f   $ wire estimate
Cw_n1b   n1b   vss 0.5f $ wire estimate (unused output)
Cw_n2b   n2b   vss 0.5f $ wire estimate (unused output)
Cw_r0    r0    vss 1f   $ wire estimate
Cw_r1    r1    vss 1f   $ wire estimate
Cw_g1    g1    vss 1f   $ wire estimate
Cw_g2    g2    vss 1f   $ wire estimate
Cw_ad    ad    vss 1f   $ wire estimate
Cw_armb  armedb vss 3f  $ wire estimate: to rstb, Xab and five counter reset PMOS
Cw_armed armed vss 3f   $ wire estimate: to setb and five counter reset NMOS
Cw_setb  setb  vss 1f   $ wire estimate
Cw_rstb  rstb  vss 1f   $ wire estimate
Cw_wq    wq    vss 2f   $ wire estimate
Cw_wqb   wqb   vss 1.5f $ wire estimate
Cw_clrb  clrb  vss 1.5f $ wire estimate
Cw_done  done  vss 1f   $ wire estimate
Cw_doneb doneb vss 1f   $ wire estimate
Cw_enfb  en_fb vss 3f   $ wire estimate (inside the block; the run to mux_in is the top's)
Cw_enref en_ref vss 3f  $ wire estimate (inside the block)
Cw_win   win   vss 2f   $ wire estimate (inside the block)
Cw_refdb refdb vss 1f   $ wire estimate
Cw_wr    wr    vss 1f   $ wire estimate
.ends divn
