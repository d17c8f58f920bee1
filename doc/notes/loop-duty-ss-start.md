# Loop bench: clk_out duty low at ss in the transistor run

Failed: loop bench at ss (schematic, band 0, icp 14, transistor run from vctrl 1.11054 V). The
duty of clk_out over the held cycles ran from 46.26 % to 49.72 %, under the 47 % row.
Cause: two parts show in the run. The running periods climb from 47.3 % at 108 ns to 49.1 % at
162 ns, so the output buffer's duty integrator is still settling. It starts at a rail from the
operating point, where the ring is parked and clk_out is static, and its 10 uA tail slews the
0.55 pF behind ve for about 55 ns before it settles. The period that ends at each injected edge
also sits 1.4 to 1.7 points below its neighbours (46.26 % against 47.94 % at 122 ns), because
the replaced period is 55 ps long at ss and the buffer passes it on.
Fix (not made): start the integrator (ve, vez) where the open-loop runs leave it, as the
sequencer's long BIAS and TRACK time would. The replaced period's own dip goes with the period
error at ss.
