# false_locks, attempt 1: the logic's TRACK rules in the sweep

## What was changed

The false-lock sweep had no logic, so a dead ring at 0 V stayed in TRACK and a very slow ring at
0.36 V was still climbing after 100 cycles. The bench now steps the logic's TRACK and LOCKED
through the model's `win`, `slow_q` and `far_q` on each reference edge, as `rtl/redmul_ctrl.sv`
does, and a start that the logic sends to PRESET ends as its mode's restart from pre_v. The ring
model also took a 5 ps flip and 10 fF states to halve its steps
(doc/notes/model-sweep-cost.md).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| whole bench | model_full | tt | build/h-model/full/tt_first |
| whole bench | model_full | ss | build/h-model/full/ss_old |

## What it gave

At tt, 0 of 88 starts ended unlocked, against 18 before. 29 starts went back to PRESET (22 as a
dead ring from 0 and 0.36 V, 7 with no lock after 64 cycles from 1.8 V or from 3.00 Tref at
N = 20), and every mode's restart locked. At ss the window fit first stopped the bench
(doc/notes/model-window-fit-slow-corner.md). Once it ran, every mode that locks in band 0 at
500 MHz failed from every start and from its restart, with each cycle spanning two reference
periods (doc/notes/model-pump-compliance.md).
