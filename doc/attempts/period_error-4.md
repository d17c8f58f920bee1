# period_error, attempt 4: the held cycles taken after the loop has settled

## What was changed

The loop bench runs sixteen reference cycles before its five held ones instead of nine
(committed in eaeccf5), on the tree of attempt 3 (the detector's decap and the new start search).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| loop, transistor mode | loopt on a scratch copy equal to the tree of eaeccf5 | tt, ss, ff | build/h-period/a3_tt, a3_ss, a3_ff |

## What it gave

| Corner | Held errors (ps) | Spread (ps) | period_error (ps) | Duty (%) | Least margin (ps) |
|---|---|---|---|---|---|
| tt | 15.3 to 14.0 | 0.75 | 13.73 | 49.0-50.1 | 492 |
| ss | 38.0 to 37.2 | 0.46 | 34.18 | 80.2-82.3 | 428 |
| ff | 27.0 to 27.0 | 0.04 | 24.35 | 49.1-50.1 | 657 |

No count errors and no wrong-sign cycles at any corner. The held cycles now move by 0.1 to 0.5 ps a cycle. At
ss the transistor run from 1.11240 V again ended on an ngspice error, and its retry from
1.11250 V again left the output buffer's duty loop at a rail (clk_out 80-82 %,
doc/notes/loop-obuf-duty-stuck-op.md); the period figures are taken at osc.
