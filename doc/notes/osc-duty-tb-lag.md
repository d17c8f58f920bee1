# osc duty: Tb lagging T unequally on its two edges

Failed: with Tb = invl(T) the osc level shifter gave 44.1% duty at 500 MHz (tt, line bench ring at
vctrl 1.02 V) while T itself was at 49.5%: osc rose 476 ps after T and fell 367 ps after it.
Cause: the shifter averages in and not-inb, so a Tb lag equal on both edges only shifts osc; an
unequal one moves one edge. T rises slowly (series PMOS of the tristate tap mux), and invl (P 2.5,
N 1.5) lagged 232 ps on T's rise and 133 ps on its fall.
Fix: Tb from a skewed inverter, invsl (P 1.3/0.35, N 2.2/0.15 lvt), which trips early on T's slow
rise: lags 189/195 ps, osc duty 49.3% at 500 MHz and 51.6% at 820 MHz (T 46.6% there) at tt.
Still outside the +-0.5% budget and unchecked at ss/ff; a complement made without a gate of lag
(e.g. interpolated from the stages before and after the tap) is the way to close it.
