# Loop bench: the whole loop's operating point failed at ff

Failed: loop bench at ff (schematic, band 1). The open-loop run from vctrl 1.1170 V converged,
but the one from 1.1230 V did not. Dynamic and true gmin stepping failed, source stepping
stopped on a singular matrix at the output buffer's `half` node, and ngspice fell back to a
transient operating point that drops the `.ic`, which `mdll_deck.run` refuses.
Cause: with the ring running, the whole loop's operating point sits on the ring's metastable
point and the flops' many states, and whether Newton converges turns on the start's last digits.
A raised `itl1`, more gmin or source steps, `rshunt` and a `.nodeset` of the parked state (en_fb
low, en_ref high, A low) all failed the same way on that deck.
Fix: the whole-loop deck uses KLU, whose operating point converged by true gmin stepping on the
failing deck and on the ss and ff decks that had converged before. A start whose operating point
still fails is run once more 0.1 mV higher (about 3 ps of replaced-period error, which the loop
takes out before the held cycles), and a second failure stops the bench.
