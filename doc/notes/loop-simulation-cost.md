# Whole transistor loop: too slow to simulate

Failed: the first whole-loop deck (every block as transistors) held 1175 transistors (6490
circuit equations) and took about 20 ms of CPU a time point: 20 ns of a 500 MHz ring cost 100 s,
so the plan's 80 reference cycles would have taken over two hours a corner.
Cause: the divider (386 transistors, static six-NAND flops), the detector (401, static flops) and
the pump (113, one switch pair a unit leg) were sized for function only; ngspice's cost grows with
every BSIM4 instance and its internal nodes.
Fix: TSPC and ripple-counter divider (192), compact detector flops (238), binary-weighted pump legs
with `m=` (77), a 102-transistor ring; the loop bench runs 36 reference cycles (2 of preset, 28 to
the step, 6 after), and the window bench's three starts run side by side. Measured after the fix:
about 1.7 CPU-minutes a reference cycle on the loop bench (tt, ss and ff alike) and about 1.2 on
the window bench's slow starts, whose ring is parked for half of its cycles.
