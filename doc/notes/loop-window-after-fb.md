# Whole transistor loop: every compare an UP, no lock

Failed: loop bench (CI run of commit 702196f), tt, ss and ff. Released from pre_v with the ring
fast (546 MHz at tt, band 0), every window gave an UP of 1.3-1.5 ns and no DN; vctrl climbed
from 1.077 V to 1.44 V and the ring to 782 MHz in 35 reference cycles. The window bench's slow
starts had shown only UP, which is right for a slow ring and so hid it.
Cause (tt, cycle 5, times from the reference edge): A's Nth fall at -3.378 ns, fb's compared rise
at -2.879 ns (0.50 ns later), win up at -2.569 ns (0.81 ns after A's fall: e1 stage, e1 level
shifter and the divider's set path). The detector's flops are held clear until the window
opens, so fb's copy found them cleared and DN was never set; the reference's copy then set UP,
which lasted until the window shut. The plan's timing assumes the window opens within one half
period of A's fall, before fb rises; the divider's latency (block bench: about 0.45 ns from e1v)
plus the e1 path and the faster ring broke it.
Fix (not yet made): open the detector's window earlier than the compared edge by construction:
arm the detector from the divider's `armed` state (one half period earlier, on A's Nth rise)
instead of from `win`, or delay both replica paths of the detector equally by more than the
window's latency (matching kept), and add a row that holds the margin from the window's opening
to fb's compared edge, measured on the loop bench at every corner.
