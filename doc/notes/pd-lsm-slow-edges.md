# pd: the matched level shifters' slow edges

Failed: pd bench, tt, vreg 0.9 V, reference 200 ps before fb: UP - DN = -698 ps (DN). The window's
copy rose 0.4 ns before the reference's, but rr crossed vdd/2 and then crept to the rail over
0.4 ns, as did the window's copy into the reset gate: the UP flop's node x was still precharging
when rr arrived, and UP set 0.43 ns late, after DN.
Cause: lsm's larger, longer devices (for matching) slow its late edge; its output averages an
early and a late edge, so the last half of each swing was slow.
Fix: two inverters (dinv, dinv2) after each level shifter square the edges for the flops. The
bench then gives UP - DN linear over -500 to +500 ps, gain 1.05, offset -0.2 ps.
