# line bench: runs voided by measures that fail by design

Failed: signoff voided the line bench ("the measure tr, tf found nothing, and other figures rest on
it") although every figure printed.
Cause: the level-shifter floor bisection timed the output with `meas ... when`, which finds nothing
below the floor, and the ring's period used `trig/targ` on crossings that a stopped ring never makes.
A failed measure keeps an old value, so signoff rightly refuses such runs.
Fix: the floor test reads the output level at fixed times after each input edge (`find ... at=`)
and the period comes from counting T's rising crossings in the waveform vector (first to last over
their count); no measure in the deck can fail.
