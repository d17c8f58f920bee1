# period_error, attempt 3: the decap with a start search that skips the start's transient

## What was changed

The decap of attempt 2, now committed (513fd81), and the loop bench's start search: its two
open-loop runs last six cycles instead of four, and only cycles that follow two whole ones are
fitted (committed in 9c2cad8, with tests).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| loop, transistor mode | loopt on a scratch copy equal to both commits | tt, ss, ff | build/h-period/a2_tt, a2_ss, a2_ff |

## What it gave

| Corner | Start (V) | Held errors (ps) | period_error (ps) | Duty (%) | Least margin (ps) |
|---|---|---|---|---|---|
| tt | 0.99144 | 23.7 to 17.4 | 21.28 | 48.8-50.1 | 492 |
| ss | 1.11250 | 44.1 to 39.5 | 39.71 | 79.9-82.3 | 429 |
| ff | 1.11731 | 30.1 to 27.5 | 27.08 | 49.1-50.2 | 657 |

Every corner met the 40 ps row, with no count errors and no wrong-sign cycles, but the held
cycles were still falling by 1 to 1.7 ps a cycle, so the figures depend on where the start lands
(ss read 37.85 ps in attempt 2 from 1.11148 V). At ss the first transistor run ended on an
ngspice error and its retry's operating point (dynamic gmin stepping failed) left the output
buffer's duty loop at a rail: clk_out ran at 80-82 % duty for the whole run, while osc's mean
level matched attempt 2's. The period figures are taken at osc, before the buffer.
