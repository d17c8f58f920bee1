# Model: the pump's up current stopped at 1.0 V at ss

**Failed.** At ss every range-edge mode that locks in band 0 at 500 MHz (N = 5 from 100 MHz up to
N = 20 from 25 MHz) ran its 64 cycles of TRACK without a lock from every start, and so did its
restart from pre_v. Each cycle spanned two reference periods with vctrl held near 1.09 V, below
the 500 MHz point at 1.14 V.

**Cause.** The model's pump kept its current constant and cut it off above `cp_vhi`, set where
code 31's up current fell below 90% of its value at pre_v. At ss the transistor pump gives
176 uA at 1.0 V and 158 uA at 1.2 V, which is 87%, so the cut sat at 1.0 V. Above it the model
gave no up current at all. The ring stayed slow, parked for a second reference period every
cycle, and the harmonic detector's UP pulses could not lift vctrl.

**Fix.** Each current follows a cubic in vctrl fitted to code 31's currents over the whole span
(within 8% at ss), and the model's compliance ends are the ends of that span. N = 10 from 50 MHz
at ss now locks at 1.165 V from pre_v and from 1.03 V.
