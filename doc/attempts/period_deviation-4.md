# period_deviation, attempt 4: sixteen cycles before the held ones

## What was changed

The loop bench's settling before the held cycles, nine cycles to sixteen (eaeccf5), on the tree
of attempt 3.

## What was run

The loop bench in transistor mode on a scratch copy equal to that tree at tt, ss and ff
(build/h-period/a3_tt, a3_ss, a3_ff).

## What it gave

period_dev_max_ps equalled the period error: 13.73 ps at tt, 34.18 ps at ss and 24.35 ps at ff,
with the held cycles settled within 0.75 ps.
