# model_agreement, attempt 3: the model's response against its own still run, and the park table beyond its ends

## What was changed

Two changes were tried. The loop bench now takes the model's step response as the stepped run
less the still run cycle by cycle (`model_response` in tb/loop.py), where it took the stepped run
less the still run's mean. Both runs start alike, so the still run's drift stays out of the
response. At ss that drift was 5.7 ps over the compared cycles.

The second change was tried on a scratch copy of the park table's padding in model/fit.py, with
model/fit.py itself left unchanged. At ss the park run gave park times of 1.07 to 1.24 D only
(seven of its fifteen edges, two of them after a whole skipped period). fit.park_table holds the
table flat beyond its last point, so a model ring that locks with a longer park than that has no
park memory left on the step. In the scratch copy the table runs on for 0.3 D past
each end. The extension either follows the least-squares line of the fitted points or continues
the end segments.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| transistor run, tree of commit dffbef7 | loop bench in transistor mode (scratch bench loop_tran, build/h-loop/x.toml) | tt, ss, ff | build/h-loop/lt_tt, lt_ss, lt_ff |
| model side: block fit, park fit, model steps (tree of 942894b) | scratch bench mside (build/h-loop/mside.py) | ss, ff | build/h-loop/ms_ss, ms_ff |
| model steps on those fits with the table extended | scratch bench mstep (build/h-loop/mstep.py) | ss, ff | build/h-loop/mx_ss (end segments), mxl_ss, mxl_ff (least-squares line) |

The blocks are the same in all of these runs, and the model side follows the loop bench's own code.

## What it gave

Errors are in ps from each run's own settled error (schematic, N = 10, 500 MHz, 100 ps step).

| Corner, run | Cycle 0 | 1 | 2 | 3 | 4 | 5 | 6 | step_error_pct | step_tail_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss, transistors | 128.56 | -75.51 | 5.15 | -14.40 | -4.09 | -5.78 | -3.97 | | |
| ss, model, less the still run's mean | 109.46 | -21.47 | -16.13 | -12.04 | -10.58 | -8.22 | -9.92 | 54.0 | 71.6 |
| ss, model, less the still run cycle by cycle | 106.04 | -23.16 | -16.67 | -11.62 | -9.46 | -6.41 | -7.63 | 52.4 | 69.3 |
| ss, model, table on its end segments | 134.85 | -80.97 | 21.64 | -24.84 | 3.79 | -10.64 | -0.54 | 16.5 | 21.8 |
| ss, model, table on its least-squares line | 119.17 | -65.98 | 11.93 | -14.60 | -4.33 | -6.26 | -5.08 | 9.5 | 12.6 |
| ff, transistors | 107.10 | -43.78 | -14.45 | -15.19 | -8.32 | -6.15 | -4.15 | | |
| ff, model, less the still run's mean | 101.37 | -29.94 | -20.85 | -14.98 | -9.89 | -6.53 | -4.94 | 13.8 | 31.6 |
| ff, model, less the still run cycle by cycle | 101.45 | -30.15 | -20.70 | -15.23 | -9.77 | -6.56 | -4.82 | 13.6 | 31.1 |
| ff, model, table on its least-squares line | 101.33 | -29.71 | -21.22 | -14.48 | -11.01 | -5.64 | -4.88 | 14.1 | 32.1 |

The ss and ff figures of the unchanged model side are those of the CI run of e5cbb75 (53.6 and
13.8). Taking the still run out cycle by cycle moves them by less than 2 points. With the table
continued along its least-squares line, the model meets the row at ss (9.5 %), which suggests
that the model's lock park lay beyond the table's end (the model's park at lock was not read out).
At ff the extension changes nothing. The row is met at tt
(11.7 in the CI run of e5cbb75) and at ff. It stays unmet at ss until model/fit.py extends the
park table past its measured ends, or the park run samples park times on both sides of the
model's lock.
