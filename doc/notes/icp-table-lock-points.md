# icp table: set from the seed line, judged where the logic never locks

**Failed.** model_bw gave bandwidth_ratio_max 0.27 at tt, 0.12 at ss and 0.50 at ff, with g from
0.075 to 0.98 (CI run of 564bcd1, schematic fits). The widest points were band 0 near the bottom of
its span at N = 4 or 5, where Kd reaches 7.5 ns/V at tt and 8.7 ns/V at ff.

**Cause.** The table was set from the seed's hand-set line and presets of 0.85, 1.05 and 1.25 V. The
transistor line's Kd runs from 0.13 to 8.7 ns/V across band 0, and the presets sit elsewhere at each
corner. The bench also counted a lock point in every band whose fitted span holds the target, from
the ring's floor up to where vreg saturates. Over that span Kd varies by about 67:1, which no index
of three probes can hold inside the 4:1 of g = 0.1 to 0.4. The logic does not lock there by itself,
because BRACKET steps to the neighbouring band when the target lies outside pre_lo to pre_hi.

**Fix.** The bench now measures the presets at its corner and judges the points the logic reaches.
These are every band whose preset window holds the target, and the band and half where SEARCH and
BRACKET land. Inside the windows, the gain per code step of any N, band and half spans at most
2.5:1 over tt, ss and ff (band 0's lower half has Kd from 1.95 to 5.22 ns/V), so the half band is
index enough. The table is designed on the three corners' fits and centres g on 0.1 to 0.4 in each
cell. A point that only a band override reaches is printed apart and not judged. With the new table
those points give g from 0.075 to 0.60 at ff, so a user who forces a band should also set the pump
code through the ICP register.
