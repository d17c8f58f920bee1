# lock_all_corners, attempt 2: a DC solution for the model ring's park timers

## What was changed

The model ring's hold latch (commit d8490bc) and its park and age timers (commit c901173) left
the settling run at ff without an operating point. A parked timer counted on without end, so it
had no DC solution. In commit 5365d9d both timers of model/ring.va stop at 100 ns (a tanh clamp),
so that a parked ring has one.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| the ff settling deck, 30 ns, with the ring of d8490bc's parent, of d8490bc, and of c901173 with neutral and fitted park tables | plain ngspice | ff | build/h-vreg/optest |
| the same deck with the timers capped (5365d9d), leaking, or counted in 100 ns units, the latch's regenerative term or every step bound removed, larger gmin, more gmin and source steps, other optran settings, a 1e11 ohm rshunt | plain ngspice | ff | build/h-vreg/optest |
| the tt settling deck of the CI run, 30 ns, with the ring of d8490bc and of c901173 | plain ngspice | tt | build/h-vreg/optt |
| the loop bench in CI on commit e5cbb75 | loop | tt, ss, ff | CI |

## What it gave

The capped timers did not help. At ff the plain operating point still failed in gmin and source
stepping, and ngspice's transient operating point stopped with "timestep too small", with the hold
latch alone, with the timers alone and with both. With the ring of d8490bc's parent it finished.
None of the other changes in the table let it finish (doc/notes/model-settle-op-ff.md). At tt the
plain operating point converges with the new ring. In the CI run of e5cbb75 the settling run
locked at cycle 22 at tt and 42 at ss, and at ff it could not start, so lock_cycles was withheld
there (commit fbcfe0a).
