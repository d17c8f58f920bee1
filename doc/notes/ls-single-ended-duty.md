# Level shifter: single-ended output skewed the duty by about 90 ps

Failed: the cross-coupled shifter with out = inverse of one node (x) gave rise and fall delays
90 ps apart at every vreg (tt), 4.5% of duty at 500 MHz against a 0.5% budget.
Cause: each node of the pair has an early edge (its own NMOS pulls it down) and a late one (pulled
up only after the other side has fallen); one inverter on x turns one early and one late edge into
out's rise and fall.
Fix: out is driven at once by x -> A and by y -> B -> C (two inverters sharing out, like a phase
interpolator), so each out edge averages one early and one late edge. As drawn (inputs 2/0.15 lvt,
PMOS 0.42/0.15, A, B, C at P 1.8 / N 0.5) the rise-fall skew is 1-8 ps at tt over vreg 0.9-1.3 V and
27 ps at 0.8 V (the ls alone, inputs true and complement through 1 kOhm with 40 ps edges, 10 fF
load, 250 MHz). Not yet checked with mismatch, at other corners, or with Tb lagging T.
