# Model: locked runs at N = 16 from 25 MHz at ss failed the settling test

**Failed.** In the model bench at ss, two of the eight starts at N = 16 from 25 MHz (from 1.03 V
and from the 2.00 Tref start) held 16 periods in every reference period, with the logic's lock
declared and vctrl steady at 0.983 V, but their last ten errors spread over more than 40 ps. The
error sat near 42 ps and jumped by 45 to 55 ps about every 13 cycles, then decayed back over three
or four cycles. The other six starts and the restart from pre_v passed.

**Cause.** The model's pump. The UP and DN pulses of the cycle before each jump had the same
widths as in the cycles around it (218 and 248 ps), but vctrl rose by 0.6 mV instead of the usual
0.03 mV, an extra UP charge of about 4 fC, while both were on. That is the pump's 46 uA of UP over
one 100 ps time step: the model's current is taken at each step's end, and a long step across a
pump edge counted it for the whole step. The jumps are not from the ring's faster settings: the
run's own deck with the earlier ring (1 ps flip, 1 pF states) showed one of the same size.

**Fix.** The pump bounds the step to 10 ps while either input is high. The same deck then held
its last 30 errors within 10 ps, and the ss sweep rerun on the same fitted parameters ended all
88 starts locked.
