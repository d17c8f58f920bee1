# relock, attempt 3: longer BRACKET settle at N = 4 and 5

What was changed: BRACKET waits 8 reference cycles before its windows at N = 4 and 5 instead of
4 (rtl/redmul_ctrl.sv), because at ss the 4-cycle wait read pre_hi before it had settled and
500 MHz from 100 MHz stepped off band 0 on every pass (doc/notes/relock-bracket-settle-ss.md).
The drift runs take their ends at 1.71 V, 125 C and 1.89 V, -40 C at every corner, and hold
162 cycles after the drift.

What was run: the logic and logic_reset benches (135 checks, 0 failures; 0 unknown outputs),
then the relock sweep on the models fitted at tt and ss (scratch command benches, one worker
each; 899 CPU-s at tt and 717 CPU-s at ss).

What it gave: at tt, 31 of 35 changes relocked in 5 to 150 cycles; the 4 misses are the targets
at 1.05 times band 0's pre_lo frequency and band 1's pre_v frequency (342 and 355 MHz at N = 4),
locked in band 0 at g = 0.38 to 0.41 with a period-two error of 12 to 22 ps. LOCKED held through
both drifts. The cold start locked after 1,095 cycles. At ss, 18 of 31 relocked in 63 to 86
cycles; 500 MHz from 100 MHz now reaches band 0 at 1.146 V, and it and 12 other changes stop on
the static error of about +137 ps above far_q's threshold (doc/notes/relock-ss-static-offset.md).
relock_cycles_max = 162 at both corners. The remaining misses are in the icp table's gain at the
bottom of band 0 and in the pump and detector's static error, not in the sequencer's timing.
