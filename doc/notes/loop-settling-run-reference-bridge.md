# Settling run: no lock at ss through the model's digital reference path

Failed: settling run at ss (fitted ring and divider, band 0, icp 14, from pre_v 0.959 V). The
loop pulled in from 1.6 ns of error by cycle 41, but the last 10 cycles spread over 13.1 ps
(-61.2 to -48.0 ps), so the lock test (within 5 ps of their mean) found no lock.
Cause: the stand-in ring took its reference as the model does, from refd through an adc bridge,
a d_buffer of t_ref_a - t_fb_a and a dac bridge. The adc bridge sees refd's crossing only at the
next time point, so at the 10 ps maximum step each injected edge moved by up to 10 ps.
Fix: the stand-in ring takes the mux's own analog reference (refm) again. The same ss fit then
locked at cycle 46 with the settled cycles within -52.4 to -46.0 ps. The price is a fixed offset
of the injected edge, which moves the settled error (about -42 ps at tt, -47 ps at ss) but not
the lock test.
