# Window bench: the start near 2x began with a dead ring

Failed: window bench, tt, start near the 2x harmonic (band 1, 45 MHz, vctrl set to 0.859 V by .ic;
CI run of commit 702196f). ngspice's operating point failed (gmin and source stepping), its
transient operating point then settled with vctrl at 0.134 V, not the .ic's 0.859 V; vreg sat at
0.29 V, below the level shifters' floor, the ring never ran, and the bench stopped on "no rising
edge of A", so no window figure was printed (the other two starts had finished).
Cause: the .ic only holds while the ordinary operating point converges; the fallback ignores it.
The start voltage of this case, near the bottom of band 1's working span, is also where the bias
and regulator have the least margin.
Fix (not yet made): start the case from a converged operating point (a nodeset on vctrl with the
.ic, or more operating-point iterations and steps), checked by an operating-point-only run of
each start before its transient, and make the bench report each start's figures even when one start fails, so the
row still fails on the missing one. The window rows stay pending until then.
