# false_locks, attempt 2: the pump's current over the whole span

## What was changed

The model's pump held its current constant and cut it off where code 31 fell below 90% of its
value at pre_v, which was 1.0 V at ss. Each current now follows a cubic in vctrl fitted over the
pump's span (`model/pump.va`, `fit.pump_params`).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| whole bench | model_full | ss | build/h-model/full/ss |
| whole bench | model_full | ff | build/h-model/full/ff |
| whole bench | model_full | tt | build/h-model/full/tt |

## What it gave

At ss, 2 of 88 starts ended unlocked, both at N = 16 from 25 MHz (from 1.03 V and from
2.00 Tref). They hold 16 periods in every reference period with the logic's lock declared, but
their error jumps by 45 to 55 ps about every 13 cycles, so their last ten cycles spread over more
than 40 ps (doc/notes/model-ss-error-jumps.md). 27 starts went back to PRESET, and every restart
locked. At ff and at tt, 0 of 88 ended unlocked, with 29 sent to PRESET at each, and every
restart locked.
