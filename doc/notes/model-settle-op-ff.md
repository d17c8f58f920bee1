# Settling run: no operating point at ff with the model ring's new states

What failed: the loop bench's settling run at ff (behavioural ring and divider, every other
block as transistors) stopped before its first time step. The plain operating point failed in
gmin and source stepping, as it had before, and ngspice's transient operating point, which used
to finish, now stopped with "timestep too small".

Cause: not found. The transient operating point finishes with the ring of the parent of commit
d8490bc, and with that ring plus a spare linear node. It fails with the hold latch of d8490bc
alone and with the park and age timers of c901173 alone. It still fails with the latch's
regenerative term or every step bound removed, with the timers capped, leaking or counted in
100 ns units, with larger gmin, more gmin and source steps, other optran settings and a 1e11 ohm
rshunt (30 ns runs of the ff settling deck, build/h-vreg/optest). At tt the plain operating point
converges with the new ring.

Fix: the loop bench works around it. When the settling run's operating point fails, the
operating point is taken of the same deck with the model ring replaced by sources (a low, fb
high, as the ring stands while held parked), which converges by gmin stepping. The run then
starts from those node voltages (wrnodev, then uic), and the ring's states start from zero while
it is held parked. At ff the run then locked at cycle 19 (scratch bench on the loop bench's code,
build/h-loop/ms2_ff, doc/attempts/lock_all_corners-3.md). The model ring's states still have no
DC solution that the transient operating point reaches.
