# Model: a ring of one slow ramp oscillated at tens of picoseconds

**Failed.** The first fast ring (model/ring.va) had a mux stage and one line stage, each a ramp
dy/dt = r lim((s - y) / eps) that crosses half swing 0.5 / r after its input changed. At
vctrl = 1.0 V (fitted D = 1.05 ns) the ring settled into an oscillation of 8 to 20 ps.

**Cause.** The line's ramp is as long as the ring's half period, so it had only just crossed
half swing when the mux turned its input round, one mux delay later. The reversed ramp started
from 0.5 instead of the rail and crossed back within picoseconds. The many short stages of the
seed line never met this, because each of them reached its rail long before the next reversal.

**Fix.** The path from mux_in's input to fb is now two timers and a latch: one timer runs while
the input is high, the other while it is low, and each is reset while the other runs, so that
every edge times from zero. Free-running at 1.0 V in band 0 the ring's period is 2094.3 ps against
2092 ps of the fit, 0.4 ps rms over 300 periods, at a 100 ps maximum step (ngspice, gear).
