# Ring too slow: the fastest band did not reach 500 MHz

Failed: with taps after 4, 6, 8, 12 stages the line bench gave fmax (tap4, top of the span)
408 MHz at tt and 291-385 MHz at ss (1.71/1.89 V, -40/125 C); the plan needs 500 MHz at ss, 1.71 V
and aims at 650. The bands also overlapped by 100-150%: they differed too little to be worth four.
Cause: besides the stages, every half period crossed seven vreg gates: mux_in 2 (255 ps at tt),
mux_tap 4 (445-485 ps), inv 1 (80-125 ps), against 4 stages at 106 ps each. The gates run on vreg,
whose top is about 1.22-1.27 V at tt (it droops with the ring's current) and lvt PMOS at their
0.35 um minimum length: 80-200 ps a gate edge. Standard PMOS at 0.15 um stop the ring near 0.9 V.
Fix: four gates of overhead instead of seven, and one stage in the fastest band.
- mux_tap is one level: four tristate inverters (tinvl) on T, one-hot selects decoded from band0/1
  off the signal path. A NAND3(tap, band bits) + NAND4 tree with taps after 2 stages reached
  637 MHz at an ideal vreg of 1.27 V on a scratch ring; the tristate level with one stage 780 there
  and 700-850 MHz on the real reg, by sizing.
- The mux inverts, so each tap sits behind an odd count of stages: 1, 3, 5, 9. tap4 comes from a
  twin of the first stage (s1b), so it is not the same net as e1.
- mux_in's output NAND is one gate (the doubled, swapped pair doubled its load).
- Sizing from the scratch ring: P/N 1.7-2.5 (stg 2.5/1, invl 2.5/1.5); wider gave more load than
  drive. The tristates' static enable devices are wide (PMOS 24, NMOS 8): no signal load.
Result (line bench): fmax 824 MHz at tt (500 MHz in band 0 at vctrl 1.02 V), 588-603 MHz at ss 1.71 V.
