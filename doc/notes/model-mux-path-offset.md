# Model: the injected edge reached A 23 ps late against the detector's view

**Failed.** Locked at 500 MHz, N = 10, with the detector reading -3.5 ps, the replaced
period was 2020.7 ps against 1997.7 ps for the free-running ones: a 23 ps period error
from the model alone.

**Cause.** Two path differences in the model's mux_in. refd entered the line through a
dac_bridge with a 20 ps ramp (10 ps to half swing) that the detector did not see, and the
mux's inputs passed a soft threshold (width 0.02 of the swing): on fb, a slewed edge, the
stage starts before the half-swing crossing; on refd, a sharp edge, it does not.

**Fix.** mux_in's inputs use a threshold of width 0.002 (line.va wm) and refd enters through
a 2 ps bridge; kr recalibrated (model/line_cal.cir). Now the replaced period is 2003.5 ps
against 1999.7 ps with the detector reading +2.5 ps: about 6 ps remain between the
detector's view and the mux's (bridge rounding to the 2 ps step, ~2 ps; slopes).
