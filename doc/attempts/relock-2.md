# relock, attempt 2: lock test on ten cycles in a row

What was changed: the relock is counted to the first ten cycles in a row that pass
measure.lock_cycles, with every later cycle still holding N periods; the codes and vctrl are read
half a period before the next change; the band-boundary chains read no sample past their data.

What was run: the same sweep on the same tt fit (scratch command bench, 2 workers, 842 CPU-s),
then the sweep on a model fitted at ss (674 CPU-s).

What it gave: at tt, 33 of 35 changes relocked in 11 to 122 cycles (the range-edge tour in 55
to 92). 1.05 times band 0's pre_lo frequency (342 MHz, N = 4 from 85.5 MHz) did not relock when
reached from 354.8 MHz: it locked at g = 0.41 with a period-two error of about 7 ps
(doc/notes/relock-period-two-dither.md). The hold after the hot-to-cold drift was only 60 cycles,
too short to settle (LOCKED held through the drift). At ss, 17 of 31 relocked in 46 to 94
cycles; the rest never declared lock because the model fitted at ss settles with a +137 ps
static error, above far_q's 100 ps (doc/notes/relock-ss-static-offset.md). The cold start at ss
did not lock. relock_cycles_max = 162 at both corners.
