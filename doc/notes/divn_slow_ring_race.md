# divn: a ring 3% slow at N = 10 races the window against the reference edge

What failed: tb/divn.sp at tt, N = 10 from 50 MHz, ring 3% slow (D = 1.03 ns): the Nth falling edge
of A comes only D - 0.03 Tref = 0.43 ns before the reference edge, while A's fall to en_ref takes
about 0.45 ns (150 ps of e1 and ls, 300 ps of divn). en_ref rose 76 ps after refd (the edge entered
on en_ref's own edge) and the hand-back came 0.15 ps before fb fell. The count stayed 10.

Cause: the window can only catch a reference edge that comes later than its own latency after A's
Nth fall; a ring slow by more than D minus that latency (about 0.55 ns a reference cycle here)
meets the edge in flight. Nearer lock the margins are 544 ps and 460 ps (tt).

Fix: none inside divn (the latency is already two gates to wq, one to en_fb, one to en_ref). The
loop must see this as slow: the HLD samples win on the reference edge. Printed as a figure by the
bench (ref_after_enref_ps_slow3, handback_before_fb_ps_slow3), not hidden.

Seen again with the 192-device divn (ripple counter; window path unchanged): tt slow3 gives
ref_after_enref -107 ps and hand-back 9 ps; at ss the window opened after the reference edge and
en_ref waited for the next one (ref_after_enref 9.7 ns, count still 10), which is the intended
reading of a ring this slow. Near lock the margins are 544/475 ps (tt) and 460/379 ps (ss).
