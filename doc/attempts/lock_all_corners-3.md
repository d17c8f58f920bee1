# lock_all_corners, attempt 3: the settling run started from an operating point with the ring held parked

## What was changed

The settling run's operating point at ff fails with the model ring's hold latch and park timers
(doc/notes/model-settle-op-ff.md). The loop bench now falls back to a second start when it
does (tb/loop.py settle_run, tb/mdll_deck.py). It first takes the operating point of the same deck
with the model ring replaced by two sources, a at 0 V and fb at vdd, which is how the ring stands
while it is held parked. ngspice writes the node voltages of that operating point as .ic lines
(wrnodev). The settling run then starts from them with uic and takes no operating point of its
own, and the ring's internal states start from zero while the ring is held parked for its first
0.5 ns. At tt and ss the first start still succeeds, so their runs are unchanged. The settling
run also ends once its lock has held its count (RV31).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| 12-cycle settling run on the stored tt fit (model/params_fit_tt.inc, neutral park table) | scratch bench optest (build/h-loop/optest.py) | ff | build/h-loop/op_ff |
| settling run on the corner's own fit, tree of commit 942894b | scratch bench mside | ff | build/h-loop/ms_ff |
| the same, tree of commit 16497d6 | scratch bench mside on the stored fit of ms_ff | ff | build/h-loop/ms2_ff |
| the same at ss | scratch bench mside on the stored fit of ms_ss | ss | build/h-loop/ms2_ss |

## What it gave

In op_ff the plain and transient operating points failed as before ("timestep too small"). The
operating point with the ring held parked converged by gmin stepping in 0.2 CPU-min, and the run
started from it. In ms_ff the run started the same way. Its first cycles after the release ran
3.8 ns long in the replaced period, falling to 168 ps by cycle 12. The run then ended at 334 ns,
because a stop that ngspice's six-digit echo printed as 3.34E-07 read as not reached (fixed in
16497d6, with a test). ms2_ff ran on from the same fit:

| Cycle after the release | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| err (ps) | 83.1 | 68.4 | 52.0 | 50.9 | 46.1 | 43.5 | 43.6 | 43.1 | 41.3 | 41.1 | 40.6 | 40.1 | 44.9 | 43.9 |

Every cycle held 10 periods. The lock held from cycle 19, so lock_cycles is 19 at ff, within the
row's 50. The run ended at 634 ns, after ten held cycles, and took 12.0 CPU-min (the time
table gives a whole settling run 10). The first nanoseconds after the uic start take short
steps (30 ns took 0.6 CPU-min in a batch copy of op_ff's deck). lock_all_corners is met at ff on this run. It is a scratch bench on the
committed loop bench code, and the loop bench itself has not yet run at ff on this tree. At ss
the same code took the plain operating point, locked at cycle 39 and ended at 1,034 ns
(14.5 CPU-min). The CI run of e5cbb75 gave 42 there, over its whole 60 cycles, and 22 at tt.
