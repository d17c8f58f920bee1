# Duty: the osc level shifter left 43.8% at ff with mismatch

Failed: the duty bench (tb/duty.sp, schematic, 500 MHz, band 0) with obuf as two plain inverters
gave 49.2% at tt, 51.5% at ss and 48.8% at ff without mismatch. With ten mismatch samples, ss gave
49.4-52.7% and ff 43.8-49.8% (five samples), against 47-53%. The ring's own duty at T stayed at
48.0-50.0% in every sample. The osc level shifter moved it by +3.5 to +6 points at ss and by -0.7 to
-5.6 points at ff, and obuf by -2.6 points at ss and +0.6 at ff.
Cause: at 500 MHz the ring's vreg sits near the shifter's floor at ff, where its contested
pull-down is slow and its two output paths (early x, late y) no longer average out; their
mismatch then moves one edge by up to 110 ps. A shifter sized for matching (lsm) gave 57.5% at ff
nominal, so no fixed sizing centres all corners.
Fix: obuf corrects the duty cycle itself. A skew stage, whose pull-up and pull-down strengths a
control voltage ve trades against each other, drives the output inverter. An NMOS pair compares
clk_out, averaged over 5 ns, with vdd/2 from a matched divider and integrates the difference on ve
(0.5 pF behind a 44 kOhm zero, about 10 uA). The skew spans 39-74% at ss and 47-63% at ff over ve 0.3-1.5 V.
From a 44% input at ss it settles to 50.0% within 60 ns. The ring's and shifter's errors now only
have to stay inside that span.
While the ring is parked (preset, band search) osc is static and ve runs to a rail, so after each
restart the duty cycle takes up to about 100 ns to settle; the duty bench starts ve at 0.8 V.
Result (duty bench, schematic, ten mismatch samples a corner, 10 ps step): ff 49.39-50.51% on the
tree of commit 14e1095; ss 49.42-51.22% and tt 49.45-51.17% with mux_in's output NAND of commit
b160449 (nand2ls). The shifter's own output (osc) ranged 48.5-52.6% at tt in those runs.
