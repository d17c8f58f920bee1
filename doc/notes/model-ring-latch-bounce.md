# Model: the ring's output latch bounced at each flip

**Failed.** In the loop at N = 10, 25 MHz, band 2, the two-timer ring's half periods read 1.77 ns
or, at random, 1.99 to 2.05 ns at a constant vctrl, so the loop never settled. Free-running, the
same ring was regular.

**Cause.** The ring has one inversion inside the model: the latch that drives fb turns mux_in's
input round as it passes half swing. The input change reset the timer that was flipping the
latch, so the latch was left at about 0.51 with nothing driving it and fell back, three or four
times, about 60 ps each, before it flipped.

**Fix.** A timer near its crossing is not reset until the latch has flipped (the reset is held
off while the timer is above 0.45 and the latch still disagrees), and the latch is regenerative.
The periods in that run now repeat to within 1 ps.
