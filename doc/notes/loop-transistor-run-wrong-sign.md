# Transistor run: the loop corrects the wrong way and swings

Failed: loop bench, transistor run at tt (commit f5893bb, schematic, band 0, icp 12, N = 10).
Started at the ring's own zero-error point (vctrl .ic 0.97822 V), the first cycles read -13,
-94 and -209 ps (the ring slow), yet vctrl fell from 0.9771 to 0.9741 V, a net DN of about 18 fC.
The error then swung to +1547 ps with vctrl up to 1.020 V, and back to +13 ps at the end of the
run: a slow oscillation of about 12 reference cycles. Three of the seven step-response cycles
moved vctrl the wrong way (wrong_sign_cycles = 3). The counts stayed right (count_errors = 0)
and the window margins held (least 505 ps, the hand-back), so the fault is in what the detector
and pump do with each compare, not in the window.
Cause: the detector was enabled 0.5 ns after the operating point, while the first cycles still
came from the start-up state (19 periods in the first cycle); the pump code was only written
before the third reference edge. Whatever state the start-up cycles left in the detector then
steered the first compares the wrong way. The exact detector node was not traced.
Fix: the bench enables the detector and pump together before the third edge, as the sequencer
closes the loop, and the open-loop runs keep both off. Rerun at tt on the same commit: right sign
on every judged cycle, counts right, margins 506 ps least, but the held cycles still drift from
35 to 47 ps (spread 6.5 ps against 5), so the run still fails its settling test, and the replaced
period sits 42 ps long, over the 40 ps row. The detector's own bench should still show the sign
of the net charge with the detector enabled in the middle of a start-up cycle.
