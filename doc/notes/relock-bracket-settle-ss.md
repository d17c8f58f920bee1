# BRACKET at 100 MHz: pre_hi read before it had settled

Failed: on the model fitted at ss, with the model's preset switch set from the transistor
filter's own steps, 500 MHz from 100 MHz at N = 5 never locked. Band 0 reaches 512 MHz at pre_hi
and the target lies 2.3% below that, but BRACKET read the line slow at pre_hi on every pass,
stepped off band 0, set cal_fail and started again. The drift runs and the cold start at ss,
which use the same mode, failed the same way.
Cause: the step from pre_v to pre_hi settles with a time constant of about 20 ns at ss (106 ns to
1 mV on the transistor filter), and BRACKET waited 4 reference cycles, 40 ns at 100 MHz, before
its 4 windows. vctrl was still 5 to 25 mV below pre_hi while the windows voted, which is more than
the 23 mV between pre_hi and the lock point.
Fix: BRACKET waits 8 cycles before its windows at N = 4 and 5, the only ratios whose reference
reaches 100 MHz. Other ratios keep 4 cycles, which is at least 64 ns. A BRACKET pass at N = 4 and
5 takes 36 cycles instead of 24. After the change the same mode at ss reaches band 0 at 1.146 V,
and what stops it there is the static error of doc/notes/relock-ss-static-offset.md.
