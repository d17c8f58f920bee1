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

Fix: none yet. Until the new states reach a DC solution under the transient operating point,
the settling run at ff cannot run and lock_all_corners stays unmet there.
