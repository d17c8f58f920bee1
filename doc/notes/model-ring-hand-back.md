# Model: the ring held A high after the injected edge until en_ref fell

**Failed.** In the model's loop at ss (N = 10 from 50 MHz, band 0, the fit of the earlier model
bench run), the period after each injected edge ran 490 ps long (2,439 ps against 1,949 ps) and
the loop sped the ring up to fit N periods in a reference period. The model's static error then
read +4 ps there, -114 ps at N = 5 from 100 MHz and +80 ps at N = 5 from 50 MHz in band 1, while
the transistor loop bench gives +25 ps at tt, +44 ps at ss and +31 ps at ff at N = 10.

**Cause.** The model's mux logic was A = fb·en_fb + refd·en_ref. The reference, still high, held A
up until en_ref fell, about 1.45 ns after the injected edge at ss, while fb had fallen at 0.98 ns.
mux_in hands back through its hold latch (mux_hb): once A and fb are both high while en_ref is
set, fb's gate holds A and the reference is let go, so A falls with fb.

**Fix.** The ring model carries the hold latch: A = fb·(en_fb + en_ref·h) + refd·en_ref·!h, with h
set by A and fb both high while en_ref is high, held while A is high or fb low, and cleared when
en_ref falls. Every period after an injected edge is now the ring's own. On the same fits the
static error at N = 10 reads +33 ps at tt, +59 ps at ss and +33 ps at ff (scratch runs of 60
cycles, with the pump follower of model-pump-edge-charge.md).
