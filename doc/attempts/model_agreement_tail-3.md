# model_agreement_tail, attempt 3: the model's response against its own still run, and the park table beyond its ends

## What was changed

The same two changes as doc/attempts/model_agreement-3.md. The loop bench takes the model's
response as the stepped run less the still run cycle by cycle. On a scratch copy of the park
table's padding in model/fit.py, the table runs on for 0.3 D past its measured park times,
either along the least-squares line of its points or along its end segments, where fit.py holds
it flat.

## What was run

The runs of model_agreement-3: the loop bench in transistor mode at tt, ss and ff
(build/h-loop/lt_tt, lt_ss, lt_ff, tree of commit dffbef7, schematic), the scratch model side at
ss and ff (build/h-loop/ms_ss, ms_ff), and the model steps with the extended table
(build/h-loop/mx_ss, mxl_ss, mxl_ff).

## What it gave

| Corner, model side | step_tail_error_pct | Cycle 1, model against transistors (ps) |
|---|---|---|
| ss, less the still run's mean | 71.6 | -21.47 against -75.51 |
| ss, less the still run cycle by cycle | 69.3 | -23.16 against -75.51 |
| ss, table on its end segments | 21.8 | -80.97 against -75.51 |
| ss, table on its least-squares line | 12.6 | -65.98 against -75.51 |
| ff, less the still run's mean | 31.6 | -29.94 against -43.78 |
| ff, less the still run cycle by cycle | 31.1 | -30.15 against -43.78 |
| ff, table on its least-squares line | 32.1 | -29.71 against -43.78 |

With the extended table the tail is met at ss (12.6 %). At ff it is not. There the model's first
cycle after the imposed one comes back 13.6 ps short of the transistors', as in attempt 2, and
the extension does not reach it. The ff park samples are not monotonic near the lock. The
injected edge's extra delay is +10.2 ps after a 702 ps park, +6.2 ps after 760 ps and +7.1 ps after
823 ps. The next periods' excess falls from +32.2 ps after 469 ps to +9.7 ps after 1,103 ps (park
run of build/h-loop/ms_ff). A six-point table through these points gives the model almost no
change for the imposed cycle's extra 100 ps. The vctrl step of the imposed cycle's compare
accounts for about 30 ps of the transistors' -43.8 ps (-1.037 mV at a Kd of 1.461 ns/V), about the
model's whole -30 ps. The remaining 14 ps is not yet traced. The row stays unmet at ff.
