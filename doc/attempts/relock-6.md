# relock, attempt 6: TRACK's early exit and changes inside a pass

What was changed: TRACK ends early when 8 windows running read far (far_q, or slow_q) and
all the same way, and TRACK has run at least 47 cycles, the time at g = 0.1 for the largest error
that BRACKET leaves to fall under far_q's 100 ps (rtl/redmul_ctrl.sv, doc/logic.rst). It then
brackets the neighbouring band the compares push toward, without a new SEARCH, or returns to
PRESET with cal_fail when there is no neighbour or the pass before had failed too. The relock
sweep (tb/model_relock.py) gained MODE writes followed by reference changes 0.5 to 4 us later
(6 changes), reference changes landing in each state of a pass, both ways between 250 and 500 MHz
(14), and targets near a band's preset frequencies moved a few percent as RECENTER begins (2 to
4). It prints the count of early exits, and of those in each chain's first lock from pre_v and in
the cold start, where the exit must never fire.

What was run: the sweep alone in a scratch command bench at each corner, on a model fitted in
the same tree (one worker; build/h-logic/r6_tt, r6_ss, r6_ff, fits build/h-logic/fit_*.pkl),
and the logic and logic_reset benches (build/h-logic/logic7, reset6).

What it gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| relock_runs | 58 | 53 | 65 |
| relock_missed | 0 | 1 | 0 |
| relock_cycles_max | 136 | 162 | 129 |
| relock_exits | 5 | 0 | 4 |
| relock_exits_at_start | 0 | 0 | 0 |
| drift_lock_losses | 0 | 1 | 0 |
| cold_start_cycles | 1,120 | 1,097 | 1,125 |
| relock_cpu_s | 1,644 | 1,411 | 1,679 |

Every change that needed the exit relocked in 82 to 136 cycles at tt and 102 to 129 at ff; the
worst at both is a reference change landing during BRACKET's pre_v probe. The range-edge tour,
the doublings and the band-boundary chains are as before (at most 102 cycles at tt). At ss every
change but one relocked in at most 102 cycles; the miss is the drift from 1.71 V and 125 C to
1.89 V and -40 C, as in attempt 5: the bench asks band 0 for 597 MHz on the span fitted at
1.71 V, which tops out at 581 MHz in this fit, so the exit finds no faster neighbour and the sequencer retries.
The logic bench gave 183 checks and 0 failures, logic_reset 0 unknown outputs.
