# model_agreement, attempt 2: the park memory and the ring's unequal transits in the model

## What was changed

The transistor ring's injected edge runs slower the longer the ring stayed parked before it, and
the periods after it run longer too (doc/notes/loop-park-memory.md); the model's ring had neither,
and took the ring's rising and falling transits as equal, while fb is high for 52 to 54 % of a
period. model/ring.va now has a park timer and reads the injected edge's extra delay and that of
the edges after it from a six-point table, and rise_frac sets the share of the period from a rise
to fb's fall. fit.fit_park fits both from one transistor run of the whole IP at the open-loop
start point (the transistor ring's 500 MHz point plus 2 mV), pump off, the reference edges moved
by -170 to +400 ps one at a time. The loop bench runs it after the block fits, and runs the model
step at reltol 1e-5, since at 1e-3 the model's still run scattered over 6 to 9 ps. The mux hold of
commit d8490bc was already in the ring.

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| model side only: block fit, park fit, model step | scratch bench mside (build/h-vreg/x.toml, build/h-vreg/mside.py) on a copy of the tree of commit c901173 | tt | build/h-vreg/m2_tt |
| as above | as above | ss | build/h-vreg/m2_ss |
| as above, block fit taken from m2_ff | as above | ff | build/h-vreg/m3_ff |

Each model step is compared with the transistor run of the loop bench in transistor mode at the
same corner (build/h-main/lt_tt, lt_ss, lt_ff, schematic, blocks unchanged since). The transistor
runs were not repeated.

## What it gave

| Corner | Cycle 0 | 1 | 2 | 3 | 4 | 5 | 6 | step_error_pct | step_tail_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt, model | 114.44 | -62.35 | 2.48 | -16.06 | -1.63 | -8.92 | -4.55 | 7.8 | 10.9 |
| tt, transistors | 122.22 | -69.97 | 1.75 | -18.23 | -5.16 | -9.38 | -5.62 | | |
| ss, model | 132.83 | -74.25 | 26.74 | -24.34 | -1.08 | -12.99 | -8.21 | 21.4 | 28.3 |
| ss, transistors | 125.49 | -75.65 | 5.35 | -15.55 | -4.75 | -7.13 | -5.01 | | |
| ff, model | 99.34 | -28.39 | -20.99 | -14.83 | -9.47 | -6.50 | -4.71 | 16.1 | 36.2 |
| ff, transistors | 104.86 | -44.52 | -14.75 | -16.16 | -9.83 | -7.53 | -5.52 | | |

Errors are in ps from each run's own settled error. At tt the model now follows the imposed
cycle, the short cycle after it and the ringing tail. At ss it overshoots the second cycle by 21 ps,
and its still run had not settled in 25 cycles (98.8 to 87.8 ps over the seven compared), which
the comparison's mean takes in.
At ff the error row is met, but the cycle after the imposed one comes back 16 ps short of the
transistors' (-28.4 against -44.5 ps), 36 % of their peak. That run's park table has its lowest
point at 0.48 D and rises only above 0.84 D, so the memory is weak at ff's lock point.
