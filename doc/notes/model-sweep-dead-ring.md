# Model: sweep starts at 0 and 0.36 V never locked

**Failed.** The false-lock sweep at tt ended 18 of 88 runs unlocked. The 11 runs started at
vctrl = 0 V stayed there, and 7 of the 11 started at 0.36 V had not settled after 100 reference
cycles.

**Cause.** The sweep's runs hold no logic. At 0 V the ring is dead, so there is no window and no
pump pulse, and nothing moves vctrl. At 0.36 V the ring runs, but so slowly that each of its
cycles of N periods spans 4 to 12 reference periods. It opens one window a cycle, and with the
harmonic detector set the pump gives only minimum UP pulses. At N = 10 from 50 MHz each window
raised vctrl by about 8 mV at first, so vctrl took 60 reference cycles to climb from 0.36 to
0.43 V. The logic acts long before that. Its window changes level between the rising and falling
reference samples on a live ring near the target, so a window that stays open or shut across
two reference cycles reads as a dead ring, and TRACK returns to PRESET.

**Fix.** The bench steps the logic's TRACK and LOCKED through the model's `win`, `slow_q` and
`far_q` on every reference edge. A start that the logic sends to PRESET ends as its mode's
restart from pre_v does. In the first version the synchronisers started empty, so a live ring at
pre_v read as dead after two edges. TRACK now starts on the fourth edge with the count of still
windows at zero, as after a live RECENTER.
