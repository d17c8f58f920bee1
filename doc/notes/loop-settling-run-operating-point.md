# Loop bench: the settling run's operating point failed at ff

Failed: loop bench at ff (schematic, band 1, icp 12, settling run on the fitted ring and divider).
The operating point failed by gmin and source stepping, ngspice fell back to a transient
operating point, and the bench refused the finished 62-cycle run (24 CPU-min) for that alone.
KLU, which mended the transistor run's start at ff, did not help here.
Cause: the refusal guards against a lost `.ic`, but the settling run has none. The filter's
preset holds vctrl at pre_v, and the transient operating point ended with vctrl at 1.06729 V
against the ring runs' pre_v of 1.0673 V, so the run had started where it should.
Fix: a deck whose start is held by the preset (the settling run and the whole transistor run)
takes a transient operating point that finished, provided vctrl at t = 0 lies within 2 mV of
the ring runs' pre_v. Decks started from an `.ic` still refuse it.
