# Ripple bench: vctrl held where the MDLL is not locked

What failed: the ripple bench holds vctrl at the free ring's 500 MHz point (0.9969 V at tt). In
MDLL mode at that vctrl the ring's own periods run at 508.3 MHz, so it parks about 0.3 ns before
each reference edge, and the clean run's periods spread by 340 ps at N = 10 and 776 to 799 ps at
N = 20 (static_pp). In lock that spread is the replaced period's error, some tens of ps. A
ripple figure taken this far from lock may not be the locked loop's. A scratch run with the
reference delay moved to vreg also entered a different edge with ripple than without, which
gave a 1.67 ns figure and no result.

Cause: the free ring and the MDLL differ in what hangs on vreg and on the line (divn, the
detector's replicas, the parks), so the same vctrl does not give the same ring period.

Tried: secant steps in short MDLL runs at N = 10, moving vctrl until the ring's nine own periods
after an injected edge averaged 2 ns (scratch copy build/h-ripple/ripple_lock.sp, tt, run folder
build/h-ripple/rip_lock3). The MDLL's own frequency was 508.3, 502.5, 501.4 and 502.5 MHz at
0.9969, 0.9887, 0.9851 and 0.9806 V: below about 0.985 V it rose again, so four steps did not
reach 500 MHz within 0.25 MHz. The bench is left holding the free ring's point until that is
understood. The own periods read there include the one after the hand-back, which may change
with the length of the park. Taking the lock point from the replaced period's own error would
avoid that, and has not been tried.
