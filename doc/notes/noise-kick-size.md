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
reltol 1e-4. A 10 ps step instead of 5 ps moved the tt total from 2.29 to 2.37 ps and brought a
corner under 5 CPU-minutes, so the budget runs at 10 ps.

Later, on the rebuilt regulator, the residual rose to 216 fs. vreg drifted by about 0.1 mV over
the 400 ns run, which a quadratic drift term could not follow, and the ring's swing took longer
than 0.75 periods to recover after a kick. The fit now takes Legendre terms up to order 8 for the
drift and leaves out 1.25 periods after each kick, with kicks three periods apart (59-76 fs).
