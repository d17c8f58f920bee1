# lock_all_corners, attempt 1: the settling run at ff

## What was changed

Nothing was changed for this row before the first run below. The CI run of commit 5284556 left its
settling run at ff unlocked after 60 cycles. Its last 40 cycles held vctrl within 0.1 mV, yet
their errors scattered from -31.6 to -21.7 ps. The waveforms (build/signoff of that run, read in
build/h-vreg/ana) showed the cause. In the behavioural ring of that commit the reference held
the mux's logic high until en_ref fell, 0.98 ns plus the mux delay after the injected edge, so the
first period of every cycle ran 2,257 ps against the ring's 1,971 ps. That fall was timed by the
divider's digital en_ref, itself started from the ring's output through an analog-to-digital
bridge, which reads on the simulator's 10 ps time steps. A scatter of about ±5 ps in that one
period moves the cycle's error about ±5 ps. The same long first period showed at tt (2,310 ps)
and ss (2,655 ps). The mux hold in the model ring (commit d8490bc) removes this period.

The park memory and rise_frac were then added to the ring (commit c901173; see
model_agreement-2.md).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| model side with the settling run, on a copy of the tree of commit c901173 | scratch bench mside (build/h-vreg/x.toml) | ff | build/h-vreg/m2_ff |
| the same settling deck, 30 ns, with the ring of d8490bc's parent, of d8490bc, and of c901173 with neutral and fitted park tables, and with a spare node added to d8490bc's parent | plain ngspice | ff | build/h-vreg/optest |
| the tt settling deck of the CI run, 30 ns, with the ring of d8490bc and of c901173 | plain ngspice | tt | build/h-vreg/optt |

## What it gave

At ff the settling run did not start. Its operating point failed, and so did ngspice's
transient operating point ("timestep too small"). The plain operating point at ff failed before
too, but the transient one had then succeeded. With the ring of d8490bc's parent the transient
operating point still succeeds. It fails with the hold latch of d8490bc alone, with the park timers
alone, and with both. It also fails with the latch's regenerative term or its step bound removed,
with larger gmin and more stepping, with other optran settings and with a 1e11 ohm rshunt. A
spare linear node on the old ring does not make it fail. At tt the plain operating point converges
with both rings (gmin stepping), so the settling run there is not affected. lock_all_corners
therefore stays unmet at ff. The settling run at ff cannot run until the model ring's new states
(hold latch, park and age timers) find a DC solution that ngspice's transient operating point
reaches.
