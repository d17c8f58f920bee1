# period_deviation, attempt 3: the decap and the new start search of period_error-3

## What was changed

The committed decap (513fd81) and the loop bench's start search (9c2cad8).

## What was run

The loop bench in transistor mode on a scratch copy equal to both commits at tt, ss and ff
(build/h-period/a2_tt, a2_ss, a2_ff).

## What it gave

period_dev_max_ps equalled the period error at every corner: 21.28 ps at tt, 39.71 ps at ss and
27.08 ps at ff, all under 40 ps, with the held cycles still falling by 1 to 1.7 ps a cycle.
