# relock, attempt 1: the first sweep on the fitted model

What was changed: the logic was closed around the behavioural model through d_cosim
(tb/model_relock.py). The sweep ran 35 changes in seven chains at tt (range-edge modes, reference
doublings, N and reference apart, band-boundary targets, two drifts) and the cold start. Each
change was held 162 cycles and judged by measure.lock_cycles over every cycle from the candidate
to the end of the segment.

What was run: the sweep on the model fitted at tt in a scratch command bench (fit made in the
same tree, model preset switch set from the transistor filter's steps, 2 workers, 604 CPU-s).

What it gave: 21 changes judged, 17 of them relocked in 65 to 151 cycles, 4 with no relock in
162 cycles; the two band-boundary chains stopped on a sample past the end of their data.
relock_cycles_max = 162. The logic itself declared LOCKED 71 to 102 cycles after each change.
The late counts were set by single-cycle outliers in the model's error
(doc/notes/relock-lock-test-outliers.md).
