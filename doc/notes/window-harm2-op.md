# Window bench: the start near 2x began with a dead ring

Failed: window bench, tt, start near the 2x harmonic (band 1, 45 MHz, vctrl set to 0.859 V by .ic;
CI run of commit 702196f). ngspice's operating point failed (gmin and source stepping), its
transient operating point then settled with vctrl at 0.134 V, not the .ic's 0.859 V; vreg sat at
0.29 V, below the level shifters' floor, the ring never ran, and the bench stopped on "no rising
edge of A", so no window figure was printed (the other two starts had finished).
Cause: the .ic only holds while the ordinary operating point converges; the fallback ignores it.
The start voltage of this case, near the bottom of band 1's working span, is also where the bias
and regulator have the least margin.
Fix: the deck sets a .nodeset on vctrl with the .ic, and the bench fails a start whose vctrl at
t = 0 is more than 10 mV from its start voltage (the run's own first point), or whose operating
point fell back to the transient one. The start voltages come from the bench's own ring runs at
the corner. The start near 2x then began at 0.8128 V (221.7 MHz, band 1) and held 10 rises of A
in every counted interval (window bench, tt, schematic).
