# Loop bench: held cycles taken while the transistor loop still rang

What failed: in the CI run of commit 5284556 the loop bench's transistor runs at tt and ss did not
hold their five held cycles within ±5 ps (spread 9.6 ps at tt, errors 34.0, 24.4, 28.5, 25.9,
27.0 ps; 8.7 ps at ss), so the bench withheld their figures and the rows power, window_margin,
loop_count and loop_sign stood unmeasured at those corners.

Cause: once the pump is enabled the transistor loop rings about its settled error for six or seven
cycles (at tt 49, 18, 34, 24, 28, 26, 27 ps), and the held cycles began at the fifth. The ringing
is itself a finding: it implies a loop gain near 1.5 per cycle, against 0.3 from the ring runs' Kd
and the pump code, and the fitted model shows no such ringing (model agreement 26-50 %).

Fix: nine cycles before the held ones. The bench in transistor mode then held within 1.37 ps at tt
(period error 25.3 ps) and 1.02 ps at ff (30.5 ps). At ss the same runs stopped on an ngspice error
in the open-loop start search: the operating point met an overflow in a resistor's body equation
(obuf's xhigh_po zero resistor) from starts 0.1 mV apart, where CI's run, whose start differed in
its 15th digit, did not. A failed start is now tried from 0.1 mV higher and lower.
