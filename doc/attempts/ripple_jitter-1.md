# ripple_jitter, attempt 1: the bench as it stands, N = 10 and 20 at tt

## What was changed

Nothing in the IP. The ripple bench (tb/ripple.sp) ran whole at tt for the first time with its
N = 20 cycles judged.

## What was run

| bench | corner | run folder |
|---|---|---|
| ripple_full | tt | build/h-main/rip_tt |

## What it gave

Added peak-to-peak period jitter at clk_out 9.0 ps at N = 10 and 18.5 ps at N = 20 (17.9 ps at
osc), free-running figure 2.05 ps. The row takes the worse, 18.5 ps, against 12 ps.
