# pd: 40 ps of offset from the replica path after the mux's first NAND

Failed: with the replica path nand2l -> invl -> ls, the detector's clocks differed by about 110 ps
at equal pin times, of which only about 70 ps was the first NAND's real difference (refd swings to
vdd, fb only to vreg, so the refd NAND pulls down harder). The other 40 ps came from the invl after
it, whose delay follows its input slope: a net offset far above the 10 ps budget.

Cause: the replica stopped after the NAND whose output slopes differ; the stage after it turned the
slope difference into delay, unlike the mux, whose next stage is its output NAND.

Fix: the replica copies both mux stages (first NAND, then the output NAND with its other input high);
the ls and its complement invl hang on that copy of A, where both paths have vreg-swing edges. The
bench prints mux_copy_skew_ps (the copies of A at equal pin times) and offset_ps (UP-DN at zero error
between the copies of A).
