# Loop bench: the open-loop start runs let the reference pass

Failed: loop bench, transistor start search at tt (committed divider of 1bc2a3a, schematic). The
two whole-loop runs with the pump off, from vctrl 1.0205 and 1.0265 V (the ring 0.2% and 1.4%
fast), gave no cycle of 10 output periods in one reference period: each cycle held 10 or 20
periods over two reference periods, so the bench found no start point and stopped.
Cause (run from 1.0265 V, times in ns): A's tenth fall at 21.489, fb's next rise at 22.059, the
park (en_fb low) only at 22.221, 0.73 ns after A's fall. A rose once more, and en_ref set at
22.330, after the reference edge at 22.281, which passed unentered. This is the late park of the
first loop, not a fault of the bench.
Fix: the divider's count-ahead decode and park flop on fb's fall, now in the rebuilt divider.
With it the open-loop runs at tt give 10 periods in one reference period from the second whole
cycle on (loop bench run on commit f5893bb).
The same runs showed that a cycle right after a park runs fast: vreg sits 40 to 60 mV higher
while the ring is parked, and vctrl follows it by about 1 mV through the follower's gate. The
bench therefore takes the start point only from a cycle that follows a whole one, and applies
the measured 0.7 mV between the .ic and the running vctrl.
