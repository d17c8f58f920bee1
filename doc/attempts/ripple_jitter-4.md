# ripple_jitter, attempt 4: the reference delay on a quiet rail, taken from ref_in

## What was changed

The reference delay into the mux and the detector (a dinvd and a dinv2) moved off vdd onto vrq, a
rail from a native follower whose gate is vdd low-passed through 400 kOhm of high_po and 1.5 pF of
MIM, with a sink of under 1 uA from vbn and 0.5 pF on the rail. The delay now takes ref_in beside
refbuf, not refd, because a cell on a quiet rail still follows vdd when its input swings to vdd
(doc/notes/ripple-reference-quiet-rail.md). The ripple bench and the ring runs of tb/mdll_deck.py
now carry the detector's 3.9 pF decap on vreg. The bench became bench ripple (tb/ripple.py): the
free ring's trim, then its four MDLL runs (N = 10 and 20, without and with ripple) side by side,
each in its own folder. The held vctrl is still the free ring's 500 MHz point.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| reference path alone, five rails and inputs | scratch deck (refq) | tt, ss, ff | build/h-ref/q/r1 to r5 |
| loop bench, transistor run alone (`tb/loop.py transistor`) | loop_tran (scratch entry) | tt, ss, ff | build/h-ref/loop/tt, ss, ff |
| ripple, four runs one after another | ripple | tt | build/h-ref/rip_tt |
| ripple, two runs at a time | ripple | ss | build/h-ref/rip_ss |
| ripple, two runs at a time | ripple | ff | build/h-ref/rip_ff |

## What it gave

In the scratch deck the refm edge moved 0.96, 1.02 and 0.71 ps peak to peak at tt, ss and ff with
20 mV at 5 MHz on vdd, against 10.0, 14.4 and 7.6 ps with the delay on vdd.

Added peak-to-peak period jitter at clk_out (schematic, vctrl held at the free ring's 500 MHz point):

| corner | N = 10 | N = 20 | ring's own periods (worse N) | row figure |
|---|---|---|---|---|
| tt | 2.95 | 8.60 | 4.17 | 8.60 |
| ss | 63.28 | 14.05 | 47.29 | 63.28 |
| ff | see below | | | |

At tt the row is met, against 9.2 and 19.1 ps before (attempt 3). At ss the N = 10 figure comes
from the first two judged cycles: the rippled run's injected edges at 62 and 82 ns came about
30 ps early and the period after the first moved 35 ps, while the later eight cycles stayed within
-3.2 to +2.4 ps (5.6 ps peak to peak). Its cause is not traced, and the bench does not save vrq. At
ss, N = 20, the replaced periods alone swing from -5.9 to +8.2 ps, a ripple figure of 14.05 ps.

The loop bench's transistor runs held every row they met before: margin_min_ps 491.8, 437.5 and
677.9 ps at tt, ss and ff (492, 428 and 657 before), period_error_ps 18.7, 33.3 and 25.8,
period_dev_max_ps the same, loop_duty_pct 48.86, 48.64 and 49.02, count_errors 0, wrong_sign_cycles
0, power_mw 1.79, 1.82 and 1.98.

The bench took 21.2 CPU-min at tt (trim 1.5, N = 10 runs 5.4 and 3.5, N = 20 runs 4.8 and 6.2) and
27.7 min of wall time with its runs one after another, and 18.3 CPU-min and 12.0 min of wall time
at ss with two runs at a time, on a machine shared with other runs.
