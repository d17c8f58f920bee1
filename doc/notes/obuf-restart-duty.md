# obuf: clk_out duty off for 50-100 ns after every park

Failed: tb/obuf_start.sp (schematic, 5 ps steps) started obuf's duty loop with its control voltage
ve at vdd, where a park leaves it. At 500 MHz the first periods of clk_out ran 69.3 % at tt,
78.9-81.6 % at ss and 63.1 % at ff. The duty stayed outside 47-53 % for 69 ns at tt, 81 ns at
ss and 57 ns at ff, and came within 0.5 points of its final value after 137 ns at tt, 162 ns at
ss and 115 ns at ff (at 250 MHz, 178, 195 and 162 ns). From vss the first periods ran 36.7-46.1 %.

Cause: a park holds clk_out low, so the integrator drives ve to the rail that asks for the most
duty. On restart its 10 uA tail slews the 0.55 pF behind ve back to about 0.7 V before the loop's
own settling starts. A 100 MHz reference gives TRACK 160 ns for its 16 cycles, so the first locked
cycles can carry the distorted duty.

Fix (not made): hold the integrator while the ring is parked, so that ve keeps its last value.
The buffer cannot tell a park from a long low phase by itself, so the hold needs a signal from
the logic (TRACK or LOCKED, or the ring's enable). A clamp of ve at the ends of its useful span
(about 0.22-1.9 V) gains little, since the integrator's own swing already ends near there.
