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
Fix: the divider counts fb's falls and decodes the Nth a whole period ahead; one TSPC flop on fb's
fall (the park) drops en_fb about 0.37 ns after fb's Nth fall (tt), and the detector's window is
that flop's output. The whole transistor loop at tt, band 0, started at the ring's 500 MHz vctrl
(0.979 V, schematic) held N = 10 in every one of 9 compared cycles with en_fb low 543 ps before
fb's compared rise, and its replaced-period error settled from -51 ps towards -10 ps
(doc/blocks.md, "The ring and one reference cycle").
