# reg: PSRR falls near the top of the span

What failed: PSRR from vdd to vreg at 5 MHz is 51-63 dB at pre_v (middle of the span) but
42-57 dB at vctrl = 1.3 V and 33-38 dB at vctrl = vdd - 0.25 V (tt, ss and ff at -40 and 125 C;
scratch .ac with the ring parked and its current drawn by a resistor).
Cause: the cascode holds X at vdd - 0.49 V; near the top the follower's Vds falls to 0.05-0.15 V,
it leaves saturation and divides X's ripple by little. At ss (1.71 V) the same limit caps vreg
itself: vctrl 1.3 -> 1.46 V moves vreg only 1.20 -> 1.23 V.
Fix (open): keep lock points below about vctrl = 1.3 V (bands), or buy X headroom (a wider or
shorter cascode, paid for in gate-drain capacitance against the vcas filter).
