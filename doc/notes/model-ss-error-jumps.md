# Model: locked runs at N = 16 from 25 MHz at ss failed the settling test

**Failed.** In the model bench at ss, two of the eight starts at N = 16 from 25 MHz (from 1.03 V
and from the 2.00 Tref start) held 16 periods in every reference period, with the logic's lock
declared and vctrl steady at 0.983 V, but their last ten errors spread over more than 40 ps. The
error sat near 42 ps and jumped by 45 to 55 ps about every 13 cycles, then decayed back over three
or four cycles. The other six starts and the restart from pre_v passed.

**Cause.** Not found. The jumps are rare events of the model's ring, one in about 400 edges. A
rerun of the same start on the parameters rounded to six digits showed none, with either the
current ring (5 ps flip, 10 fF states) or the earlier one (1 ps flip, 1 pF states), so a single
rerun cannot tell the two apart. At tt no locked run spread over more than 34 ps in its last 30
cycles.

**Fix.** None yet. The two runs count as not locked.
