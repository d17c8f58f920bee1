# pdcp: the last window of each pass read 1.5-2.5 fC of extra UP

What failed: two equal windows in one pdcp run (tt, schematic, same edges, same error at A) gave
net charges of 1.56 fC and 4.01 fC. The second was the last window of its transient. Every pass of
the bench had the same fault: the last window of the first pass pulled the crossing estimate off,
so the sweep was centred wrongly and 12 of 30 mismatch samples gave no figure, and the last window
of the sweep made the step of 2-5 fC "beyond +30 to +45 ps" that pdcp-pump-input.md could not
explain (it came with the pump's up and dn swapped as well).

Cause: each window's charge was integrated from 3 ns before to 7 ns after its reference edge.
fb toggled for five ring periods (10 ns) before each compared edge, so both ends of the span fell
while fb was toggling, for every window but the last, whose span ended with the circuit still.
The net charge of the bias, regulator and filter network into the held vctrl over such a span
depends on what state the span ends in, so only windows that end alike compare.

Fix: each window now lasts 12 ns, fb toggles for three periods before the compared edge, the
reference is high for 2.5 ns, and the charge is integrated from 6.5 ns before to 5.5 ns after the
reference edge, while fb, the reference and the window are all still. The same run then gives a
straight line of charge against error from -92 to +39 ps at tt (gain 46 uA, offset -12.6 ps,
dead zone 0.1 ps, schematic, nominal).
