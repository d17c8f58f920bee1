# Window opening on the reference's rising edge: a late, uncompared entry

Failed: window bench, tt, start 3% slow (CI run of commit 702196f). Near 500 MHz the ring's Nth
falling edge plus the divider's latency (about 0.86 ns) put the window's opening 75 ps and then
149 ps after the reference's mid-swing (102.28 ns, 122.28 ns). en_ref still set (its latch saw
refd low through refd's inverter), and the rest of the rising edge raised A 210-290 ps after the
reference crossed. The detector's flops, clocked by the replica of that edge, found the window
shut: no UP, no DN, for two reference cycles, with the ring at 500.4 MHz and vctrl flat. The
bench, which counts a replaced edge only where en_ref was high as the reference crossed, read
30 edges of A between replaced edges.
Cause: the en_ref latch's aperture. "Switch to the reference only while it is low" is judged by a
gate that still reads low during the first part of the rising edge, so a window that opens on the
edge passes its tail, late, without a compare; the harmonic detector marks the cycle slow but the
next window can fall in the same aperture.
Fix: en_ref sets only while parked and while refd has been low for two dinvd (about 0.6 ns), and
the mux and the detector take the reference as refm, a dinvd and a dinv2 (about 0.31 ns) after the
refd that the latch sees. An edge that the latch has seen low reaches the mux at least that much
later, so it enters whole or waits a reference cycle. In the whole loop at tt started 3% slow, the
park came 31 ps after refd had risen at the divider: en_ref stayed low and the edge was let pass,
with no late entry; the detector's reading of that cycle is the subject of
doc/notes/window-skip-held-dn.md.
