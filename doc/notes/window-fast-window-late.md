# Whole loop at band 0's top: the detector's window opened too late for fb

Failed: whole transistor loop, tt, band 0 at vctrl 1.55 V (892 MHz, vreg 1.33 V), pump on after
two cycles: every compare was an UP of 926 ps and no DN, 8 of 8 the wrong way; vctrl rose from
1.550 V to 1.601 V. en_fb fell 305 ps after fb's Nth fall and 213 ps before fb's compared rise, but
the window's replica copy (a copy of the mux path and a level shifter) reached the detector only
140 ps before fb's copy, and the edge flop needs its reset released and its node precharged
first: DN was never set, and UP, set by the reference 8 ns later, ran until the hand-back.
Cause: the window's copy is as slow as the compared copies, so it kept only the park margin,
which at D = 0.56 ns is short.
Fix: the detector's window is win itself, with no copy: it opens a replica path (0.4-0.85 ns) ahead
of the compared copies and still after the copy of fb's Nth rise, and shuts with the hand-back.
The harmonic detector samples it two dinvd late, so a window that opens too late for UP still
sets Detect.
