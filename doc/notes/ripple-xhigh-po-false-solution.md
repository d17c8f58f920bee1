# Ripple bench: a false operating point in obuf stopped the trim's first step

Failed: with a low-pass on vbn in a scratch copy of the bias, the ripple bench's free-ring trim
stopped at its first time step ("Timestep too small; initial timepoint") at tt. The same failure
came with the filter's capacitor left out, with its resistor cut to 3 kOhm and without its
power-down switch, so the filter's values were not the cause.

Cause: the transient's operating point had converged to a false solution in the free ring's
output buffer, with its averaging node `avg` at 8.7e14 V and its output `clk_out` at -0.96 V.
`avg` is set in DC only through `XRA`, 17.5 um of xhigh_po. The kit's xhigh_po body resistance is
R (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, which falls through zero at
about 206 V across that resistor and is negative beyond. So the DC equations have a second solution
far out, held only by gmin. Any change to the deck changes Newton's path, and the filter, in a
block that shares no node with the buffer, led it there. The same term, squared at such voltages,
can also overflow ("out of range for ^"), which is likely what the loop bench met at ss.

Fix: the ripple bench holds both buffers' `avg` at 0.9 V through `.ic` for the operating point.
With that hold, the trim step on the first try's filter (xhigh_po) gave 503.145 MHz at vctrl =
1.0 V, as the committed bias does. Without it, a copy whose filter was high_po failed the same
way, so the filter's own resistor was never the cause. With the hold, the whole ripple bench ran at tt (scratch runs in build/h-ripple). A filter of this
kind should be drawn in high_po, whose kit model is linear, because its output node is also set in
DC only through the resistor; the runs above used 215 um of high_po (200 kOhm).
