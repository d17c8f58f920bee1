# obuf: little downward duty correction at ff

Failed: tb/obuf_skew.sp (schematic, 500 MHz) moved osc's falling edge 100 ps late (55 % duty).
At ff clk_out settled at 51.6 % with the control voltage ve at 0.27 V, 45 mV above the bottom of
its span (0.22 V), so the loop ran out of correction after about 68 ps (3.4 points). At tt and ss
the same skew was corrected to 50.24 % and 49.98 %, with ve at 16 % and 32 % of its span.

Cause: the skew stage and the driver after it lengthen clk_out's high phase by themselves. With a
50 % osc, ve must sit low in its span at ff (0.68 V of 0.22-1.89 V) to pull the duty down to 50 %,
and the stage's gain is lowest there (2 points for 96-138 mV in tb/obuf_step.sp).

A scratch copy with XMPS and XMPA at 3.4 um (from 2.6 um) corrected the same skew to 50.5 % at
ff, with ve at 0.34 V (7 % of its span), and to 49.95 % at ss (36 %). It was not run on the duty
bench and is not kept.

Fix (not made): move the span down by strengthening the skew stage's pull-up (XMPS and XMPA) or
weakening its pull-down, so that a 50 % osc sits nearer the middle at every corner. The duty bench
at ff (10 mismatch samples, schematic, this circuit) gave osc 46.9-51.7 %, which asks for at most
about 35 ps of downward correction, and clk_out 49.4-51.1 %. So the duty row holds as the buffer is
now, and a resized stage must be checked on the duty bench's 10 mismatch samples at tt, ss and ff
before it is kept.