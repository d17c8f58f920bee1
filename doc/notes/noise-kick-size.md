# noise: 1 fC kicks were not small, and their shifts moved the later kicks

What failed: the first kick transient of the jitter budget (tt, band 0, 500 MHz) put 1 fC on each
ring node. The largest shifts were 13-16 ps, so a kick moved the ring's phase by about 0.1 rad,
and the fit's edge residual was 136 fs. The kicks were placed at planned times, and the shifts of
the kicks before each one added up, so many kicks landed far from their planned phases. The
sensitivity near the steepest part of each transition was left with gaps of 200-400 ps.

Cause: the ring nodes carry only about 10 fF at a vreg near 1 V, so 1 fC is about a tenth of the
node's swing charge. Every kick shifted the ring the same way within a transition, so the phase
drifted through the run.

Fix: 0.25 fC kicks (peak shifts of about 4 ps, within 10% of the 1 fC sensitivity scaled), and each
node's rise kick is followed by its fall kick at the same offset, whose shift has the opposite
sign. The kicks are also denser near the mid-swing crossing. The residual is about 52-65 fs, and
a run at reltol 1e-5 gave the same 51.6 fs at five times the cost, so the kick transient stays at
reltol 1e-4 and a 5 ps step.
