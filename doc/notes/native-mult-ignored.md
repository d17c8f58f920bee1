# Kit subcircuits ignore `mult`: use `m` as well

What failed: the bias core settled at 1.2 uA instead of 10 uA, held there only by its start-up
device (the start-up never turned off).
Cause: the kit's device subcircuits take `mult` for mismatch scaling only; ngspice multiplies an X
instance by `m`. The beta multiplier's 4x device (`mult=4`) was a 1x device, so the core had no
operating point but the one the start-up forced.
Fix: every multiplied device carries `mult=N m=N`, as xschem writes them.
