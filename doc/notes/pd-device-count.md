# pd: 401 transistors made every loop simulation slow

Failed: the pd held 401 transistors (static pd_pfdff and pd_dffr flops, three hand copies of the mux
NANDs, a doubled output stage); the whole transistor loop is simulated for hundreds of reference
cycles, and its cost grows with every device and node.

Cause: six static master-slave flops with reset (27 devices each), keepers on every dynamic node, and
delay lines built from many unit inverters.

Change: dynamic edge flops for the detector (pd_edge, 6 devices, pulses last at most a window), a
one-gate reset with en (pd_rst), a set-only Detect latch with a weak keeper (pd_hld, 10), 9-device
TSPC flops inside (pd_tspcn) and the project's tspc for the three outputs. Now 238 (tb/pd.sp prints
device_count from ngspice's `listing expand`). Of these, 72 are the three replica paths (mux_in, invl,
ls each), 61 the lag and far flags and their lines, 33 the retiming flops. About 150 is not reached:
dropping the retiming flops (the flags would change one replica path after refd), or the window's
own replica path, are the next levers; neither was done.
