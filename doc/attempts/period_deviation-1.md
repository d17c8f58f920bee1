# period_deviation, attempt 1: the scratch runs of period_error-1

## What was changed

Nothing in the product: the runs of doc/attempts/period_error-1.md, at ss.

## What was run

The same four runs (build/h-period/L0, L1, L2, probe_ss and d1), scratch copies of the loop
bench's transistor and open-loop runs at ss.

## What it gave

In every run the worst period of the held cycles was the replaced one, so the worst deviation
equalled the period error: 40.2 ps settled as built, 35.1 ps with the detector on a buffered copy
of vreg, 33.0 ps with 4 pF more on vreg. The period after the injected edge ran 10.8 ps long at
osc as built and 11.7 ps with the extra capacitance.
