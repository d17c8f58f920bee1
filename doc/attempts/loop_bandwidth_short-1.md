# loop_bandwidth_short, attempt 1

The icp table was set from the seed's hand-set line (`model/params_tt.inc`) and presets of 0.85,
1.05 and 1.25 V. `model_bw` judged a lock point in every band whose fitted span holds the target.

| Corner | bandwidth_ratio_max | Widest point |
|---|---|---|
| tt | 0.27 | band 0 at 0.737 V, N = 5 from 50 MHz |
| ss | 0.12 | band 0 at 0.757 V, N = 5 from 50 MHz |
| ff | 0.50 | band 0 at 0.70 V, N = 4, 5, 8 and 10 (g 0.90 to 0.98) |

These figures come from the CI run of 564bcd1, and the model_bw runs at 504abb3 repeated them
(schematic fits). At tt and ff the widest points lie below pre_lo, where the logic does not lock by
itself.
