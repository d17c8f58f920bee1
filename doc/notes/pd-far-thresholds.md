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
