# Loop bench: vreg still rising when the loop closed

Failed: with `en` stepped up at 1 ns, vreg was still at 0.58 V after 60 ns with vctrl at 1.08 V, and
the ring did not run (first whole-loop deck, tt).
Cause: the regulator's cascode gate sits behind a 1 MOhm, 3 pF filter for its supply rejection; it
settles in 4-7 us, which the sequencer's BIAS wait (256 reference cycles) covers but a short
transient does not.
Fix: the loop and window benches hold `en` high from the operating point on, so the run starts
where BIAS ends: bias, the filtered cascode gate and vreg settled. The start-up itself belongs to
the model's cold-start run.
