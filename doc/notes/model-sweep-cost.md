# Model: the false-lock sweep cost twice its CPU budget

**Failed.** The model bench's sweep at tt printed 0.18 CPU-s a reference cycle at N = 10 against
the 0.1 that lets the sweep fit CI, and the whole bench took about an hour of CPU.

**Cause.** Two things. The ring model took about 80 time steps an edge at a 100 ps maximum
step. Its latch flipped with a 1 ps time constant, and its states sat on 1 pF, so the charge test
of every step was tight against the 1e-14 C default of chgtol. Most steps were under 1.5 ps
around each flip. Also, each run's CPU time was read as the change in the process's total for its
children. With four runs at once, a run's reading also held every other run that ended while it
ran, so the figure was too high by about a factor of two.

**Fix.** The latch flips in 5 ps and its states sit on 10 fF. The ramps are straight lines, so
the looser charge test costs no accuracy there, and the timers still land each crossing in 2 ps
steps. A free ring at the sweep's 100 ps step keeps its period within 0.2% of a 5 ps run
(tests/test_fit.py), and the calibration against the transistors absorbs the 5 ps flip. A run
from 0.728 V at N = 10 now takes about 970 steps a reference cycle against 1,600. Each run's CPU
time is now its own child's, read by `os.wait4`.

A 1 ps or 0.5 ps flip with the looser test let the latch bounce, and the free ring's period
scattered by 17 to 70 ps rms. A narrower band of short steps around the flip, or a 5 ps landing
step, saved under 10% of the steps and was left out.
