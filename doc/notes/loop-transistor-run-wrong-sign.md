# Transistor run: the loop corrects the wrong way and swings

Failed: loop bench, transistor run at tt (commit f5893bb, schematic, band 0, icp 12, N = 10).
Started at the ring's own zero-error point (vctrl .ic 0.97822 V), the first cycles read -13,
-94 and -209 ps (the ring slow), yet vctrl fell from 0.9771 to 0.9741 V, a net DN of about 18 fC.
The error then swung to +1547 ps with vctrl up to 1.020 V, and back to +13 ps at the end of the
run: a slow oscillation of about 12 reference cycles. Three of the seven step-response cycles
moved vctrl the wrong way (wrong_sign_cycles = 3). The counts stayed right (count_errors = 0)
and the window margins held (least 505 ps, the hand-back), so the fault is in what the detector
and pump do with each compare, not in the window.
Cause: not found yet. In this run the detector was enabled 0.5 ns after the operating point,
while the first cycles still came from the start-up state (19 periods in the first cycle), and
the pump code was written before the third reference edge; in an earlier run on the detector
then in progress, enabled only at the third edge, the step was corrected with the right sign.
A harmonic-detector state left from the start-up cycles would steer every output to one side.
Fix (not yet made): the bench now enables the detector and pump together before the third edge,
as the sequencer closes the loop; the detector's own bench must show the sign of the net charge
for errors of both signs from -200 to +1500 ps, with the harmonic detector's state at entry.
