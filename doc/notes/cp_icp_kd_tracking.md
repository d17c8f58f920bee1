# cp: a unit taken from vbn does not hold Icp x Kd flat

What failed: the pump's unit now comes from vbn, the line's starve bias, so that the loop gain
g = 2 N Kd Icp / C stays put over corners and temperature. The product does not.

| condition | unit current (code 1) | Kd at 500 MHz, band 0 | Icp x Kd |
|---|---|---|---|
| tt, 27 C | 4.81 uA | 2.10 ns/V | 10.1 uA ns/V |
| ss, 125 C | 4.97 uA | 1.45 ns/V | 7.2 uA ns/V |
| ff, -40 C | 4.75 uA | not run on this line | |
| tt, -40 C | 3.84 uA | not run on this line | |
| tt, 125 C | 5.93 uA | not run on this line | |

The unit currents come from an operating-point run of the bias block and the pump with up held
and vctrl at the corner's lock point (schematic). Kd is the line bench's kd_b0_ns_per_v on the line
as committed before its speed-up (tt, and ss at 125 C and 1.71 V).

Cause: vbn carries the beta multiplier's current, which res_high_po makes rise with temperature
(+24% at 125 C, -20% at -40 C at tt) while the process moves it the other way at the CI corners
(ss lowers it, ff raises it), so the three corners land within 5% of each other. The lightly
starved line's Kd is set mostly by vreg and falls when the line is hot and slow (ss 1.45 against
tt 2.10 ns/V; runs of a revised line, not committed, give 1.53 ns/V at 125 C and 2.8-3.0 ns/V at
-40 C at tt). A unit taken from vbn tracks the starve current, not the line's gain.

Fix: not done. A unit that follows Kd needs a reference that sees the line's own speed, for
example a replica stage's current at the lock point, or the icp table must carry a temperature
term as well as N and the band.
