# period_error, attempt 2: a decap on vreg beside the detector's replica paths

## What was changed

ip/pd.spice gained a 3.9 pF MIM capacitor (cap_mim_m3_1, 44 by 44 um) from vreg to vss beside
the replica paths, so that the charge the reference's gates draw at the injected edge comes from
it rather than from the regulator's 2 pF alone. Run on a scratch copy of ip/, tb/ and model/
that differed from the tree only there.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| loop, transistor mode | loopt (`python3 tb/loop.py transistor`) on the copy | tt, ss, ff | build/h-period/a1_tt, a1_ss, a1_ff |
| detector into pump, nominal | pdcp on the copy's detector | tt, ss, ff | build/h-period/p1_tt, p1_ss, p1_ff |

## What it gave

| Corner | period_error (ps) | Before (ps) | Held spread (ps) | Duty (%) | Least margin (ps) |
|---|---|---|---|---|---|
| tt | withheld | 25.3 | 16.8 | | |
| ss | 37.85 | 43.7 | 1.92 | 48.2-50.1 | 429 |
| ff | 27.34 | 30.5 | 1.62 | 49.1-50.2 | 657 |

At tt the start search landed 168 ps off the settled error: its first open-loop run gave one
usable cycle, which followed a cycle of two reference periods and read 74 ps off the steady ones.
The held cycles then ran 40.0 to 23.2 ps and failed the bench's settling test; after the step the
same run held 8 to 13 ps. Count errors and wrong-sign cycles were 0 at ss and ff. The pdcp bench
read offsets of -3.42, -20.13 and -5.52 ps (before -2.1, -20.1, -4.7), dead zones of 0.45, 0.15
and 0 ps and gains of 48.1, 50.9 and 47.8 uA at tt, ss and ff.
