# loop_gain_max, attempt 3

The table was designed on the transistor line, pump and presets fitted at tt, ss and ff
(`model/ctrl_icp_table.py`, fits under `model/fits/`). Each cell of N, band and half takes the code
that centres g on 0.1 to 0.4 over the lock points the logic reaches in the whole mode table. In any
cell the gain per code step spans at most 2.5:1 over the three corners. `model_bw` was run on a copy
of commit 77534e5 with the table entered in `rtl/redmul_ctrl.sv`.

| Corner | bandwidth_ratio_max | g_min | g_max |
|---|---|---|---|
| tt | 0.056 | 0.125 | 0.294 |
| ss | 0.060 | 0.132 | 0.310 |
| ff | 0.059 | 0.169 | 0.308 |

The row is met at all three corners on that copy (schematic fits). The table is not yet in the
committed RTL, because the logic bench holds its own copy of the seed table and must change with it.
