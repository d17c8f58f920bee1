# period_deviation, attempt 2: the decap of period_error-2

## What was changed

The 3.9 pF MIM decap on vreg in ip/pd.spice (doc/attempts/period_error-2.md).

## What was run

The loop bench in transistor mode on the scratch copy at tt, ss and ff
(build/h-period/a1_tt, a1_ss, a1_ff).

## What it gave

The worst period of the held cycles was the replaced one at ss and ff, so period_dev_max_ps
equalled the period error: 37.85 ps at ss and 27.34 ps at ff (before 43.7 and 30.5). At tt the
figures were withheld, because the start landed 168 ps off and the held cycles had not settled.
