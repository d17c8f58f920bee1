# Duty bench: a false operating point in obuf stopped a trim step at ff

Failed: the duty bench stopped at ff, mismatch sample 7, with "Timestep too small; initial
timepoint" on its second trim step (vctrl 0.900 V). The trim went on and printed a duty, but the
ngspice error voids the run, so the row had no value for that sample.

Cause: the same false solution that the ripple bench met
(doc/notes/ripple-xhigh-po-false-solution.md). The transient's operating point at that step put
obuf's averaging node `avg` at -9.5e14 V and `clk_out` at 2.98 V. `avg` is set in DC only through
the xhigh_po resistor `XRA`, whose body resistance falls through zero at about 200 V across it, so
the DC equations have a second solution far out. The other trim steps of the same sample, and the
other samples, converged to the right one (`avg` and `clk_out` near 0 V with the ring parked).

Fix: the bench holds `avg` at 0 V through `.ic` for the operating point. That is the node's own
value with the ring parked, so the transient starts from the same state as a good operating point
and the duty loop settles along the same path. The loop decks and the ripple bench hold it at
mid-rail instead. In the duty bench that start moved the reading at 106 ns by 0.085 points at tt
(sample 1: 50.116 % against 50.201 %), because the loop is still settling there. With the hold
at 0 V, tt sample 1 gave 50.2009 % as before, and ff sample 7 ran through with every trim step
converged (49.884 %, trimmed to 499.4 MHz). No element is added to the circuit, and the `.ic`
acts only on the operating point.

With the hold and the bench's shorter runs (doc/notes/line-duty-bench-cost.md), all 30 samples
ran (schematic, `signoff sim` with 10 samples a corner): 49.486-50.481 % at tt, 49.443-50.562 %
at ss and 49.562-50.435 % at ff, against 49.50-50.48, 49.45-50.54 and 49.56-50.43 % (ff without
sample 7) in the CI run of acb3e6e.
