# Ripple bench: drift of the held vctrl read as ripple jitter

Failed: the first ripple bench took each period against the mean of the periods at the same place
in the reference cycle over one ripple period. At tt, N = 10, it read 15.2 ps peak-to-peak at
clk_out and 11.6 ps at osc, and the ring's own periods spread as much as the replaced one.
Cause: with the pump off, vctrl on the held 6 pF drifts by about -0.85 mV over a 265 ns run
(coupling through the follower's gate capacitances as vreg steps at each park), which moves the
ring's period by about 3 ps, and the first judged cycle started right after the long first park,
before vreg had recovered. Neither is ripple, and a per-place mean removes neither.
Fix: each N is run twice, without ripple and with it, from the same start, and each period is
taken against the same period of the run without ripple; the judged cycles start one reference
cycle after the first injected edge. At tt, N = 10, the figure is then 7.0 ps at clk_out, 5.9 ps
at osc and 4.1 ps over the ring's own periods (10 ps step, schematic).
At N = 20 the divider first opens its window at 63 ns (tt), so the first entered edge is the one
at 82 ns and the judged cycles start at 122 ns; the run was first cut at 285 ns and printed no
figure for N = 20 (the bench's own check). It now runs to 325 ns, and at tt gave 18.5 ps at N = 20
(doc/attempts/ripple_jitter-1.md). In that run and later ones the window first opened at 41 ns,
so the judged cycles started at 82 ns.
