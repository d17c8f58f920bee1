# Whole loop locked, but the injected edge leaves the line late

Failed: whole transistor loop, tt, band 0, started at the ring's 500 MHz vctrl (0.979 V, 501.6 MHz),
pump on after two cycles, 10 reference cycles at a 10 ps step. Every cycle held N = 10 and the
detector's compares settled (UP 159 ps, DN 147 ps in the last), but at the output the replaced
period read +37 ps over the mean of the others and was still growing slowly, and the first period
after the injected edge was +15 ps (at A: +48 ps, and the replaced period -10 ps).
Cause: the injected edge rises at A in 199 ps against 171 ps for the ring's own edges, and vreg
dips by about 10 mV around the injection (the reference's replica path, the mux's release and the
window switch there, on a 2 pF decap), so the line carries the injected edge about 35 ps slower
than its own; the detector compares copies of A at their crossings and cannot see it. The mux's
output NAND takes the reference on its bottom input, whose fall leaves A to charge the stack's
middle node as well.
Tried: a NAND with two half-width stacks, inputs swapped (nand2ls), as mux_in's output gate and in
both replica paths, so that A rises alike from either input. Same run from 0.985 V (8 cycles):
the first period after the injected edge at A fell from +48 to +38 ps, but at the output the
replaced period still read +58 ps over the others and falling slowly (cycles 5 to 8: +80, +68,
+64, +58 ps), so the slew was not the main part. Kept, since the rise is alike by construction.
Also tried (not kept): the detector on its own vreg through res_high_po (L = 1 um) and 1.5 pF MIM.
The sixth period's +10 ps bump went, but the first period at A stayed +35 ps and the output's
replaced period read +49 ps after 8 cycles, still falling (+198, +136, +122, +90, +73, +59, +49).
Fix (not yet made): run long enough to see where the output's error settles, take the mux's
hand-back charge and the detector's replica gates off the ring's vreg (a larger vreg decap), and
measure the line's delay of the injected edge against its own edges at each corner.
