# pd: the far flag's two thresholds

Failed (first): with far = (DN already set at the reference's replica edge) or (UP set and DN not, six
inverters later), the pd bench at tt set far_q for a reference lead of 74 ps at the copies of A but
not for an fb lead of 176 ps (only from about 230 ps), against about 100 ps on both sides.

Cause: the fb-early look sampled DN at the very edge, so DN's clock-to-q (about 150 ps) plus the flop's
setup set its threshold; the reference-early look's six inverters were shorter than DN's clock-to-q
plus the NOR, so it fired early.

Change: one eight-inverter line from the reference's replica edge: the fb-early look samples DN after
four of them, the reference-early look after all eight.

Failed (second, open): at tt the reference-early threshold is now 50-100 ps (far_p50 = 0, far_p100 = 1),
but the fb-early look fires from an fb lead of 20 ps or less (far_m20 = 1, far_p0 = 0): four inverters
moved it by far more than their delay. Next step, not yet run: sample DN after two inverters (c2), and
check far_m50/far_m100 at each corner; far near zero error would keep the logic from declaring lock.

Third form (now): far no longer looks at the detector's flops. One sampling clock (ckt, the reference's
replica edge after four inverters) and two pd_tspcn flops read fb's replica level along its own line:
not yet through g1 (reference early) or already through g4 (fb early), each gated by the window.

Failed (third, on the way): with taps g1 and g6 the fb-early threshold was about -250 ps, with g1 and
g2 far read 1 nearly everywhere. Cause: a TSPC flop needs far more setup for a falling d (x rises
through two series PMOS) than for a rising one, and a single flop fed by one OAI saw the two looks
with opposite edges (and a one-inverter gap between g1 and g2 that the OAI could not resolve).
Fix: one flop per look, the fb-early look on a later tap (g4), and the loads on g1 and g2 as trims.
Result (pd bench): tt far 0 at -100...+50 ps, 1 at -200 and +100; ff 0 at -50...+50, 1 at -100 and
+100; ss (vreg 0.9 V) as tt. Open: the fb-early side at tt and ss reads 0 at -100 ps (threshold between
-100 and -200 ps), the tap step (one inverter, about 50 ps) is coarse.
