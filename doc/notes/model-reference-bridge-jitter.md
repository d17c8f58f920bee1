# Model: no sweep run settled, from the reference's bridge

**Failed.** The first false-lock sweep at tt reached the right vctrl in every mode within
0.5 mV, but the phase error of the last ten cycles scattered over 100 to 140 ps, so no run counted
as locked, and one run stopped the bench when a reference edge had no output edge after it.

**Cause.** The reference enters the logic through an adc_bridge, which puts its edge on the first
time step past the crossing. The source's corners sit at the start and end of each 200 ps edge,
none at the crossing, and at a 100 ps maximum step the edge landed anywhere up to a step late.

**Fix.** Each reference edge has a corner at mid-swing, so a time step falls on the crossing; the
same run now holds its error within 7 ps. A run whose cycles cannot be read is judged as no lock
and the sweep goes on.
