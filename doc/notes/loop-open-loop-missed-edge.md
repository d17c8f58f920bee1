# Loop bench: the open-loop start runs let the reference pass

Failed: loop bench, transistor start search at tt (committed divider of 1bc2a3a, schematic). The
two whole-loop runs with the pump off, from vctrl 1.0205 and 1.0265 V (the ring 0.2% and 1.4%
fast), gave no cycle of 10 output periods in one reference period: each cycle held 10 or 20
periods over two reference periods, so the bench found no start point and stopped.
Cause (run from 1.0265 V, times in ns): A's tenth fall at 21.489, fb's next rise at 22.059, the
park (en_fb low) only at 22.221, 0.73 ns after A's fall. A rose once more, and en_ref set at
22.330, after the reference edge at 22.281, which passed unentered. This is the late park of the
first loop, not a fault of the bench.
Fix: the divider's count-ahead decode and park flop on fb's fall. The bench keeps its start
search and fails with the counts printed until the divider parks in time.
