# Relock sweep: a period-two error at the bottom of band 0

Failed: at tt, the band-boundary target 1.05 times band 0's frequency at pre_lo (342 MHz, N = 4
from 85.5 MHz) locked in band 0 at vctrl 0.838 V, and LOCKED held, but the replaced period's error
alternated 29, 44, 33, 46 ps from cycle to cycle and never passed the 5 ps lock test. Reached
from the neighbouring target at 354.8 MHz it gave no relock in 162 cycles; reached from 309.5
MHz it relocked in 115.
Cause: this lock point sits just above pre_lo, where band 0's Kd is steepest, and the table's
icp code 16 gives g = 0.41 there, the highest of the sweep. Lock points with g of 0.17 to 0.38
passed the test in the same sweep, though the error of the N = 5 point at 100 MHz alternates by
about 4 ps too.
Fix: the high code came from BRACKET. Band 0 runs about twice the target at pre_hi, and the
verdict there set the upper half's code although the line was fast at pre_v. Once BRACKET reads
pre_hi only when the line
is slow at pre_v (doc/notes/relock-bracket-fast-line-ff.md), this point takes the lower half's
code 10, g = 0.26, and both approaches relocked in 93 and 94 cycles.
