# period_error, attempt 1: what the replaced period's excess is made of, on scratch copies at ss

## What was changed

Nothing in the product. The loop bench's transistor-run deck at ss (band 0, icp 14, from
vctrl 1.11148 V, pump on before the third reference edge) was run for 30 cycles without the step,
as it stands and in two scratch variants: the detector's vreg port on an ideal buffered copy of
vreg, so that the detector draws nothing from the ring's supply, and 4 pF of ideal capacitance
added on vreg. Short open-loop runs of the same deck (pump off) saved the line's taps.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| as built, 30 cycles | scratch copy of the loop bench's transistor run | ss | build/h-period/L0 |
| detector on a buffered copy of vreg | as above | ss | build/h-period/L1 |
| 4 pF more on vreg | as above | ss | build/h-period/L2 |
| open loop, as built and with 20 pF more on vreg | scratch copy of the bench's open-loop run | ss | build/h-period/probe_ss, d1 |

## What it gave

Settled period error (cycles 26 to 30) of 40.2 ps as built, against 43.7 ps on the bench's held
cycles 10 to 14, which were still drifting down. With the detector isolated it settled at 35.1 ps,
with 4 pF more on vreg at 33.0 ps. The line carried the injected edge 30.2, 25.5 and 22.2 ps
slower than its own edges in the three runs, and 11.2 ps slower with 20 pF more (open loop). The
injected edge reached A 17.9 ps after fb's would-be edge in all three, the detector into pump
offset that the pdcp bench reads as -20.1 ps (doc/notes/loop-period-error-split.md).
