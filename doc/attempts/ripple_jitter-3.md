# ripple_jitter, attempt 3: the starve bias filtered in high_po, and the paths taken apart

## What was changed

A copy of ip/bias.spice (build/h-ripple/bias_h.spice) with vbn taken from the beta multiplier's
diode through 215 um of high_po (200 kOhm) onto 1.8 pF of MIM, with a power-down switch on the
filtered side. The preset stacks' sinks and the start-up stay on the diode itself. The ripple
bench holds obuf's averaging node at 0.9 V for the operating point, which is committed
(doc/notes/ripple-xhigh-po-false-solution.md). ip/bias.spice is unchanged.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| first trim step: xhigh_po filter with `.nodeset`, with `.ic`; high_po filter; committed bias | scratch copy of ripple's trim | tt | build/h-ripple/t_x_trim_ns, t_x_trim_ic, t_h_trim, t_0_trim |
| ripple with the high_po filter | ripple_full on the filtered copy | tt | build/h-ripple/rip_h |
| ripple on one group of supplies at a time, N = 20 | scratch copy of ripple (iso.sp), committed bias | tt | build/h-ripple/iso |
| reference delay on vreg, N = 20 | scratch copy (iso2.sp) | tt | build/h-ripple/iso2 |
| vbn's rejection, committed bias | reg | tt | build/h-ripple/reg_tt |
| the bench as committed, with the hold | ripple_full | tt | build/h-ripple/rip_tt |

## What it gave

The filtered copy ran once the operating point was held: 8.9 ps at N = 10 and 17.7 ps at N = 20
(16.7 ps at osc). The committed bias on the same bench gave 9.2 and 19.1 ps (17.6 ps at osc),
and 9.0 and 18.5 ps before the hold (attempt 1). The reg bench
gives vbn 43.5 dB at 5 MHz on the committed bias, and the filter raised it to 67.9 dB in attempt 2.

Taken apart at N = 20 on the committed bias, the ripple on the reference buffer and its delay
into the mux added 15.5 ps, on bias and regulator 2.4 ps, and on the level shifters, divn and
obuf 7.2 ps (doc/notes/ripple-reference-path.md). The starve bias is therefore a small part, and
the filter is not worth a change to a block that feeds every other. The run with the reference
delay on vreg gave no figure, because with ripple it entered a different edge than without. All
of these held vctrl at the free ring's 500 MHz point, where the ring in MDLL mode runs 1.7% fast.
