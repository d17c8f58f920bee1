# model_agreement, attempt 1: the model's response taken from the imposed cycle

## What was changed

The loop bench took the model's step response from `fit.step_errors`, whose first cycle is the
one that starts at the late reference edge, while the transistor run's first cycle is the one
that ends there. The bench's own `model_step` now runs the fitted model (`mdll.run`, 25 cycles
to settle, 5 held, the 100 ps step, 50 ps maximum step) and takes the cycle that ends at the late
edge first, with the model's still run subtracted as before.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| before the change | loop_model (fit, settling run, transistor run, model step) | tt | build/h-main/lm_tt |
| after the change, tt fit of that run | scratch script calling `model_step` | tt | build/h-loop/mstep |
| after the change, own fit | scratch bench mside (fit, settling run, model step) against the ss transistor run | ss | build/h-loop/m/ss |
| after the change, own fit | scratch bench mside against the tt transistor run, on commit 216d7bf | tt | build/h-loop/m/tt |

## What it gave

| Corner | Cycle 0 | 1 | 2 | 3 | 4 | 5 | 6 | step_error_pct | step_tail_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt, before, model | -49.08 | -4.25 | 1.84 | -1.93 | -0.41 | 0.77 | -0.73 | 177.9 | 93.0 |
| tt, after, fit of that loop_model run | 99.12 | -49.01 | -4.20 | -0.77 | 0.73 | -0.66 | 0.41 | 29.7 | 29.2 |
| tt, after, fit of its own run | 99.16 | -32.30 | -10.53 | 5.77 | -0.93 | 0.33 | -0.17 | 29.6 | 47.1 |
| tt, transistors | 128.77 | -61.03 | 13.64 | -9.19 | 6.09 | 1.70 | 6.11 | | |
| ss, after, model | 102.07 | -28.07 | -21.70 | -14.72 | -11.81 | -1.85 | -1.55 | 49.6 | 63.9 |
| ss, transistors | 126.34 | -77.66 | 7.68 | -17.35 | -4.35 | -7.64 | -5.11 | | |

Errors are in ps, from each run's own settled error. With the cycles aligned the model follows the
transistors' sign in every large cycle, but two differences remain. The transistors' imposed cycle
is 26 to 30 ps longer than the 100 ps step, which the model does not show, and the transistors'
tail rings (13.6, -9.2, 6.1 ps at tt) where the model's dies within two cycles. At ss the model's
own still run scatters over 12.6 ps from cycle to cycle, most of the tail's
allowance there (20 % of 77.7 ps, 15.5 ps).
