# Ripple at N = 20: the reference path on vdd carries most of it

What failed: the ripple bench at tt gives 19.1 ps peak to peak at clk_out at N = 20, against
12 ps. A low-pass on the starve bias vbn, which raised vbn's rejection at 5 MHz from 43.5 to
67.9 dB, moved the figure only to 17.7 ps (attempt ripple_jitter-3).

Cause: a scratch copy of the bench at N = 20 put the ripple on one group of supplies at a time,
with each period taken against the same run without ripple (tt, schematic, committed bias,
build/h-ripple/iso). Ripple on the reference buffer and the reference delay into the mux (refbuf,
dinvd and dinv2 on vdd) added 15.5 ps. Ripple on bias and regulator added 2.4 ps, and on the
three level shifters, divn and obuf 7.2 ps. The reference edge's delay to the mux, about 0.45 ns
on vdd, moves by several ps with 20 mV. The replaced period is the difference of that delay
between two reference edges 40 ns apart, a fifth of the ripple period, and the loop does not act
at 5 MHz. These runs held vctrl at the free ring's 500 MHz point, where the ring in MDLL mode
runs 1.7% fast and parks about 0.3 ns each cycle at N = 10.

Fix: the reference delay takes ref_in and sits on a quiet rail of its own, vrq, from a native
follower whose gate is vdd low-passed at 270 kHz (doc/notes/ripple-reference-quiet-rail.md). The
ripple bench then gave 8.60 ps at tt and 4.50 ps at ff (ss unmet, signoff/pending). A first
scratch run with the delay on vreg had entered a different edge with ripple than without (a
period moved by 792 ps), so that choice was left.
