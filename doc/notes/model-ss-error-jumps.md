# Model: locked runs at N = 16 from 25 MHz at ss failed the settling test

**Failed.** In the model bench at ss, two of the eight starts at N = 16 from 25 MHz (from 1.03 V
and from the 2.00 Tref start) held 16 periods in every reference period, with the logic's lock
declared and vctrl steady at 0.983 V, but their last ten errors spread over more than 40 ps. The
error sat near 42 ps and jumped by 45 to 55 ps about every 13 cycles, then decayed back over three
or four cycles. The other six starts and the restart from pre_v passed.

**Cause.** Not found. The jumps are rare events, and they are not from the ring's faster
settings: the run's own deck, rerun once as it stood and once with the earlier ring (1 ps flip,
1 pF states), gave a jump of the same size, once four cycles later. The decay over three or four
cycles is the loop's. In the cycle before the jump vctrl rose by 0.6 mV instead of the usual
0.03 mV, an extra UP charge of about 4 fC. The UP and DN pulses of that cycle had the same
widths as in the cycles around it (218 and 248 ps), and the extra charge came while both were
on. 4 fC is about the pump's 46 uA of UP over one 100 ps time step, so the suspect is a long step
across a pump edge, where the model's current is taken at the step's end. At tt no locked run
spread over more than 34 ps in its last 30 cycles.

**Fix.** None yet. The two runs count as not locked. A shorter maximum step while a pump
input is high would test the suspect.
