# Divider: the entry guard ended before the mux's reference fell

What failed: at ff the settling run from pre_v (band 1, fitted ring and divider, every other
block as transistors) never locked. The ring sped up cycle after cycle until it ran near the top
of its band, with UP on in every window. In the window bench at tt, the start near twice the
target period counted 8 and 11 rising edges of A between replaced edges, where 10 were due.

Cause: after the reference delay moved onto the quiet rail vrq, refm (the mux's and the
detector's reference) falls 0.79, 1.11 and 1.31 ns after divn's refd at ff, tt and ss (loop bench
open-loop runs), because the delay's dinvd pulls up slowly from vrq. The divider's guard, refd low
for two dinvd, set en_ref 0.72, 0.94 and 1.23 ns after refd's fall (window fit, t_guard). A ring
that parked while the reference was high therefore saw en_ref rise while refm was still high at
the mux, and the rest of the reference's high phase entered as an injected edge, about 9.4 ns
before the next real edge at ff (scratch run of the ff settling deck, 200 ns, with up, dn, win and
the detector's flags saved). The ring then always read late, and the pump pushed it faster.

Fix: the guard is four dinvd (rg1 to rg3), about 1.5 ns at tt, so en_ref sets only once refm is
low at the mux too. A guard this long still leaves the entry margin: en_ref comes 3.5 ns before
the next edge at 100 MHz and 50% duty.
