# Relock sweep: the last outlier set the relock count

Failed: in the first relock sweep at tt most changes relocked only after 140 to 150 cycles, and
four never did, although the logic declared LOCKED 75 to 100 cycles after each change and vctrl
had stopped moving.
Cause: the sweep took `measure.lock_cycles` over every cycle from the candidate to the end of the
162-cycle segment. The fitted model's error carries single-cycle outliers of 5 to 11 ps at its
50 ps step (seen in runs with and without the logic's probes, at random cycles), so the count was
set by the last outlier in the segment, not by the loop.
Fix: the lock test is taken on ten cycles in a row (the plan's count), and every later cycle of
the segment must still hold N periods in one reference period. An outlier inside the window
still moves the count, and a later slip voids it (tests/test_model_relock.py). The same sweep
then relocked in 55 to 92 cycles on the range-edge modes.
