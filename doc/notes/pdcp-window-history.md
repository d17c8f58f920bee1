# pdcp: a window's charge depends on the windows before it

What failed: a shorter pdcp sweep, with its fine windows right after the window 64 ps below the
crossing estimate, read up to 0.23 fC more net UP in the two or three windows that followed the
jump than the full sweep did at the same error at A. At ss (nominal, schematic) the window at
-45.2 ps read -1.06 fC after a window at -91.6 ps, where the full sweep, which comes up in steps of
10-20 ps, read -1.26 fC at -44.9 ps; the next two windows read 0.21 and 0.10 fC high, the third
agreed within 0.03 fC. At tt a window at -29.5 ps after one at -76.3 ps read 0.23 fC high. The
first pass shows it too: at tt its window at -20.7 ps, after two windows at +19.8 ps, reads
-0.76 fC against -0.95 fC in the sweep. A window on the UP side after a 47 ps jump read within
0.01 fC. With about 0.05 fC per ps of gain, 0.2 fC is 4 ps of offset.

Cause: not traced. Charge also flows between the pulses (0.26 fC in the first nanosecond of each
window's span and 1.3 fC in its last 2.5 ns at tt), so some node of the pump or the bias network
settles over two or three windows (25-35 ns) after a large change of pulse widths.

Fix: the sweep runs in the first pass's transient, after its three windows (the transient stops
after them, the sweep is appended to the sources, and it resumes). Its fine windows, 2-18 ps
either side of the estimate in steps of 4-7 ps, come in a nominal run after windows 64 and 28 ps
below the estimate, as in the full sweep, and in a mismatch sample right after the first pass.
The first windows after the operating point read high in the same way: a tt mismatch sample
(sample 3) whose sweep started right after its own warm-up window rose between its second and
fourth windows at about 60% of the later windows' slope, and its offset came out 1.4 ps off. The
windows 2 and 6 ps either side of the estimate now come no earlier than the sixth window.

The same runs show that the charges need the bench's 10 ps step limit. With 15 ps the sweep's
charges at ff moved by up to 0.28 fC and one pair of windows turned non-monotonic (a 16 ps dead
zone); with 20 ps the first pass's charges at tt moved by up to 0.26 fC, with Gear integration as
well.
