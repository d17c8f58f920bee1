# loop_gain_max, attempt 1

The icp table was set from the seed's hand-set line (`model/params_tt.inc`) and presets of 0.85,
1.05 and 1.25 V. `model_bw` judged a lock point in every band whose fitted span holds the target.

| Corner | g_max | Point |
|---|---|---|
| tt | 0.75 | band 0 at 0.737 V, N = 5 from 50 MHz |
| ss | 0.50 | band 0 at 0.757 V, N = 5 from 50 MHz |
| ff | 0.98 | band 0 at 0.70 V, N = 5 from 50 MHz |

These figures come from the CI run of 564bcd1, and the model_bw runs at 504abb3 repeated them
(schematic fits). At tt and ff the highest gains lie below pre_lo, where the logic does not lock by
itself.
