# Relock sweep at ss: a static error above far_q's threshold

Failed: in the relock sweep on the model fitted at ss, 250 MHz from 50 MHz at N = 5 (band 1)
never reached LOCKED. TRACK held vctrl at pre_v's 0.960 V with N periods in every cycle, but the
replaced period stayed 133 to 141 ps long for 64 cycles, TRACK timed out, and the sequencer went
round PRESET, SEARCH and BRACKET again. Several other changes at ss ended the same way.
Cause: the loop settles where the pump's net charge is zero, and the model fitted at ss puts that
point at a static error of about +137 ps. The fit gives code 31 an UP current of 176 uA against a
DN current of 139 uA at 1.0 V, and its replica paths differ by 326 ps (t_up against t_dn). The
detector's far_q reads any compare over 100 ps as far, so TRACK never counts a quiet cycle. The
transistor pdcp bench gives -32 ps at ss, so the model and the transistors disagree here too.
Fix: none in the logic. The static error must come below far_q's threshold in the pump and
detector (row detector_offset), and the model's pump fit must agree with the pdcp bench at ss.
