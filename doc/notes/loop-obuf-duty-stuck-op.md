# Loop bench: an operating point that left clk_out at 80 % duty

What failed: the loop bench in transistor mode at ss (schematic, band 0, icp 14, with the
detector's decap, build/h-period/a2_ss). Its first transistor run ended on an ngspice error and
was taken again 0.1 mV higher. The retry's operating point came from true gmin stepping, after
dynamic gmin stepping had failed, and in that run clk_out ran at 79.9-82.3 % duty over every held
cycle and stayed there for the whole 430 ns. osc, before the output buffer, had the same mean
level as in the runs whose operating point converged at once, and the period figures (taken at
osc) were normal.

Cause: not traced. The output buffer's duty loop (its integrator and skew stage) stood at a state
from which it did not return in 20 reference cycles, so it has a second resting state or a
recovery far slower than the 100 ns that it takes from a park. The first run's own error is not
known either, because the retry wrote its log over the first one's.

Fix: not made in the buffer, whose duty loop needs a run started from each rail of its
integrator. The loop bench now keeps a retried run's first log as ngspice.log.previous.
