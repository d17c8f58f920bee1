# false_locks, attempt 3: a short step while the pump is on

## What was changed

The model's pump bounds the time step to 10 ps while either of its inputs is high. A 100 ps step
across a pump edge had counted the UP current for the whole step, up to 4 fC of false charge
(doc/notes/model-ss-error-jumps.md).

## What was run

| run | what | corner | run folder |
|---|---|---|---|
| one deck | the failing run's own deck, rerun | ss | build/h-model/spd/pumpt |
| sweep | the 88 starts and 11 restarts on the fitted parameters of the attempt 2 bench runs | ss, tt, ff | build/h-model/full/resweep_{ss,tt,ff} |

The fit was not rerun, since the change touches only the model's pump; the sweep reads each
corner's fitted parameters from its earlier runs' decks.

## What it gave

The failing deck held its last 30 errors within 10 ps, against 48 ps. At ss all 88 starts
locked, with 27 sent to PRESET first, at 0.080 CPU-s a reference cycle at N = 10. At tt and
ff all 88 locked too (28 and 29 sent to PRESET), at 0.065 and 0.072 CPU-s a cycle.
