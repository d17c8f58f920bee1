# Model: the pump's charge scattered with the time steps across its edges

**Failed.** With the ring's hand-back mended (model-ring-hand-back.md), the model at ff (N = 10
from 50 MHz, band 1, code 12) held N periods in every cycle but its error scattered from 2 to 44
ps over the last ten cycles, and vctrl jumped by up to 0.5 mV from cycle to cycle. The sweep's
lock test allows a spread of 40 ps.

**Cause.** The pump's current switched on and off within a fraction of a picosecond of its input
crossing half swing, and each time step takes the current at its end. A 10 ps step across an edge
added or lost up to 10 ps of current, about 0.1 mV on vctrl, at random from edge to edge. A 2 ps
bound over the whole pulse still left 5 ps of spread and a mean 5 ps off a 1 ps run.

**Fix.** The pump's current follows each input through a 5 ps first-order lag, which keeps each
pulse's area, and the step is held to 2 ps while either follower moves. The same run's last ten
errors then lay within 1.1 ps of each other (32.1 to 32.9 ps), against 32.3 ps with 1 ps steps
throughout.
