# loop_gain_max, attempt 2

`model_bw` now measures the presets at its corner and judges only the lock points the logic reaches:
every band whose preset window (pre_lo to pre_hi) holds the target, and the band and half where
SEARCH and BRACKET land. The table in the RTL was left as it was.

| Corner | g_max | Run |
|---|---|---|
| tt | 0.331 | model_bw at commit 3732b59, schematic fits |
| ss | 0.504 | model_bw at commit 3732b59, schematic fits |
| ff | 0.334 | model_bw at commit 3732b59, schematic fits |

The row is still missed at ss, in band 0's lower half at 0.757 V with N = 5 from 50 MHz, because
the seed table gives that cell code 13.
