# Line and duty benches: time steps, not vectors, set their cost

CI ran past its time, and the line bench (12 runs of about 5.5 CPU-min) and the duty bench (30
runs of 1.2-1.7 CPU-min) were cut. Both circuits cost about 3 ms of CPU a time point, and almost
every step is set by the largest step given to `tran`, not by the truncation error (a 350 ns run
at 10 ps took 37,144 points). The cost therefore follows the count of time points. Saving only
the vectors a run reads took 2% off a band-change run and was left out.

Line bench:
- The floor test's 500 MHz pulse ran through every later run, and its 50 ps edges are
  breakpoints that cut the step twice a nanosecond. It is parked (delay 1 s) for the sweeps and
  the band changes. The presets keep it, because without it their coarser steps (up to 80 ps)
  moved the slow bands' preset frequencies by up to 0.6% (ff, 125 C, 1.71 V).
- Each rising crossing of T is interpolated between time points. Before, it was read at the first
  point above vreg/2, which is off by up to one step (up to 200 ps in the slow bands). With it,
  the first point of each band runs 20 ns in place of 40 ns, and each later point runs 3 ns and
  four periods in place of six. A point with fewer than three crossings runs once more for 100 ns
  before it counts as a stopped ring (consecutive points differed by up to 1.63 times in period).
- The band changes run at a 15 ps step in place of 10 ps. At 20 ps ngspice stopped on a breakpoint
  ("Timestep too small", at 130 ns on the floor pulse's edge and at 150 ns on a band step's).
  Starting the first change after 20 ns in place of 50 ns was tried and dropped: each change then
  falls at another phase of the ring, and the worst restart moved from 4.71 to 3.25 ns at tt.

Duty bench:
- The trim runs count crossings interpolated as above, at 20 ps in place of 10 ps.
- The settling run takes a 20 ps step and ends at 120 ns in place of 124 ns. meas already
  interpolates the duty's crossings, and tt sample 1 read 50.197 % against 50.202 % at 10 ps.

Figures before / after (schematic, `signoff sim`, or the same deck in ngspice for the line
before at ss and ff). CPU is ngspice's user time on a machine shared with other runs, where one
deck's time varied by up to 20% from run to run. The counts of time points and Newton iterations
do not vary, and fell by 32-36%.

| Line bench | tt, -40 C, 1.71 V | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|
| fmin_mhz | 94.663 / 94.618 | 85.148 / 85.147 | 83.386 / 83.183 |
| fmax_mhz | 796.484 / 796.415 | 630.011 / 629.862 | 887.410 / 887.140 |
| overlap_min_pct | 95.371 / 95.831 | 77.068 / 76.714 | 138.013 / 137.848 |
| preset_cover_mhz | 50.235 / 50.475 | 38.922 / 39.004 | 21.049 / 21.437 |
| band_change_restart_ns | 4.705 / 4.754 | 3.645 / 3.666 | 2.035 / 2.062 |
| CPU-s | 380 / 253 | 307 / 231 | 353 / 283 |
| time points | 93,504 / 61,975 | 89,811 / 61,171 | 104,816 / 67,270 |
| Newton iterations | 338,980 / 226,516 | 316,090 / 216,306 | 375,471 / 242,676 |

| Duty bench, duty_pct | before | after |
|---|---|---|
| tt samples 1-4 | 50.201, 50.306, 50.438, 50.211 | 50.197, 50.305, 50.444, 50.217 |
| ss samples 1-4 | 50.176, 50.374, 50.449, 50.253 | 50.185, 50.377, 50.441, 50.258 |
| ff samples 1-8 | 50.168, 50.211, 50.434, 50.151, 49.974, 49.559, stopped, 50.381 | 50.172, 50.208, 50.435, 50.148, 49.972, 49.562, 49.890, 50.382 |
| CPU-s a sample | 73 (tt, ss), 74 (ff sample 7 with the hold alone) | 36 (tt), 43 (ss), 41 (ff) |
