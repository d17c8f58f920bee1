# BRACKET at ff: a line twice as fast as the target read slow at pre_hi

Failed: in the relock sweep on the model fitted at ff, 472 MHz at N = 5 from 94.4 MHz never
locked when reached from 265.6 MHz. SEARCH chose band 0 correctly (band 1 reaches 467 MHz at
pre_v), but band 0 runs 735 MHz at pre_v and 927 MHz at pre_hi, and BRACKET read the line slow at
pre_hi, took the target to be above band 0, set cal_fail and started again, about every 56
cycles. Seven further band-boundary changes in the same chain ended the same way. Reached from
378 MHz, the same target relocked in 147 cycles.
Cause: band 0 spans 2:1 at ff, so at pre_hi the line can run twice as fast as a target near
pre_lo. There the park and the window come in a different part of the reference cycle, and a
compare can read slow (rule 6 of one reference cycle allows a wrong compare above the fastest
lock point). BRACKET took a slow reading at pre_hi as "above the band" even though the line was
fast at pre_v, which is a contradiction.
Fix: BRACKET reads pre_hi only when the line is slow at pre_v, and pre_lo only when it is fast
there; the half is the verdict at pre_v. A monotonic line gives the same decisions as before.
