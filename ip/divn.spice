* Divide-by-N, park and reference window
*
* Counts fb's falls (fbv) and parks the ring on the Nth with one flop. The counter and its
* terminal-count match are those of the first divider: a 5-bit ripple counter of tspct flops held
* at L = 4 while armed, armed <= match(L + N - 2). Clocked by fb's fall, the match is decoded during
* the (N-1)th period and armed itself is the park: en_fb = !armed. The injected edge's fall samples
* match(L) = 0 and hands back (en_fb high, then en_ref low). e1v and osc are not used.
*
* en_ref sets only while parked and while refd has been low for four dinvd (the latch's guard,
* 1.6 ns at tt). The ring's mux and the detector take the reference from refdly on its quiet rail
* (refm), whose fall comes within 0.16 ns of refd's, so the guard outlasts it: a reference that
* the latch has seen low is low at the mux too, and its next edge enters whole, or waits a
* reference cycle.
.subckt divn vdd vss osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win

* clock on fb's fall
Xck0  vdd vss fbv ckc dinv2                   $ ckc = !fbv: counter bit 0 and armed

* ripple counter, held at L = 4 while armed is high (reset: armed to the y nodes, armed_b to the qb nodes)
Xc0   vdd vss ckc armed armedb c0 tspct       $ bit 0, q = c0
Xi0   vdd vss c0 c0b dinv                     $ !c0: clock of bit 1 and compare input
Xc1   vdd vss c0b armed armedb c1 tspct       $ bit 1, q = c1
Xi1   vdd vss c1 c1b dinv                     $ !c1: clock of bit 2 and compare input
Xc2   vdd vss c1b armed armedb c2b tspct      $ bit 2 stored inverted: q = !c2 (reset reads c2 = 1); q rises as c2 falls
Xc3   vdd vss c2b armed armedb c3 tspct       $ bit 3, q = c3
Xi3   vdd vss c3 c3b dinv                     $ !c3: clock of bit 4 and compare input
Xc4   vdd vss c3b armed armedb c4 tspct       $ bit 4, q = c4
Xi4   vdd vss c4 c4b dinv                     $ !c4: compare input

* N register (latches open while win is high) and the bits that must be 1 (r0..r4)
Xwp   vdd vss win winb dinv                   $ pass-gate PMOS phase of the latches, off the en_fb path
Xn0   vdd vss nsel0 win winb n0 n0b dlat      $ r2 = n0
Xn1   vdd vss nsel1 win winb n1 n1b dlat      $ r3 = n1
Xn2   vdd vss nsel2 win winb n2 n2b dlat      $ r4 = n2
Xr0   vdd vss n0b n1 n2 r0 dnor3              $ r0 = code 1
Xr1   vdd vss n0 n1 r1 dnand2                 $ r1 = not code 3

* armed <= match; a mismatch is a required bit at 0 (c_k low and r_k high)
Xg1   vdd vss c0b r0 c1b r1 c2b n0 g1 daoi222 $ no mismatch on bits 0..2
Xg2   vdd vss c3b n1 c4b n2 g2 daoi22         $ no mismatch on bits 3, 4
Xad   vdd vss g1 g2 ad dnand2                 $ ad = !match
Xfa   vdd vss ad ckc armedb armedq tspcq     $ armed_b, sampled with the count on fb's fall; armedq = armed
Xab   vdd vss armedb armed dinv2              $ armed drives the counter's five reset NMOS

* park and hand-back
Xpf   vdd vss armedq en_fb dinv2              $ en_fb = !armed from the flop's stage 3, off the counter's reset load
Xwo   vdd vss en_fb win dinv2                 $ win to pd and the logic

* reference latch with its guard: set while parked and refd low for four dinvd, held through the edge
Xgd1  vdd vss refd rg1 dinvd
Xgd2  vdd vss rg1 rg2 dinvd
Xgd3  vdd vss rg2 rg3 dinvd
Xgd4  vdd vss rg3 refdl dinvd
Xgok  vdd vss refd refdl refok dnor2          $ refok: refd low now and four dinvd ago
Xer   vdd vss en_fb wr en_ref dnor2x2
Xwr   vdd vss refok en_ref wr dnor2

* estimated wire loads (local routing in a block of about 30 x 25 um)
Cw_ckc   ckc   vss 3f   $ wire estimate: clock to two flops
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
Cw_armb  armedb vss 3f  $ wire estimate: to Xab and five counter reset PMOS
Cw_armed armed vss 3f   $ wire estimate: to five counter reset NMOS
Cw_enfb  en_fb vss 3f   $ wire estimate (inside the block; the run to mux_in is the top's)
Cw_enref en_ref vss 3f  $ wire estimate (inside the block)
Cw_win   win   vss 2f   $ wire estimate (inside the block)
Cw_wr    wr    vss 1f   $ wire estimate
Cw_armq  armedq vss 1f  $ wire estimate
Cw_rg1   rg1   vss 1f   $ wire estimate
Cw_rg2   rg2   vss 1f   $ wire estimate
Cw_rg3   rg3   vss 1f   $ wire estimate
Cw_refdl refdl vss 1f   $ wire estimate
Cw_refok refok vss 1f   $ wire estimate
.ends divn
