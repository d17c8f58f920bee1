# relock, attempt 5: the model's ring hands back as mux_in does

What was changed: the model's static error at ss was traced before anything was changed. On the
fit of the earlier ss run, the model's ring held A high after each injected edge until en_ref
fell, so the period after every injection ran 490 ps long and the loop ran the ring fast to make
up for it (doc/notes/model-ring-hand-back.md). The ring model now carries mux_in's hold latch, and
the pump's current follows its inputs through a 5 ps lag, since the time steps across its edges
scattered the error at ff over 40 ps (doc/notes/model-pump-edge-charge.md). The pump fit itself
was left as it is. A fit from 200 ps pulses on up and dn together, with one of them 1 ns longer,
was tried on a scratch copy at ss: the transistor pump's charge per pulse drifted by up to 60%
over the five pulses of each 25 ns segment, at code 31 and at code 14, so that fit read
nothing steady and was not kept.

What was run: 60-cycle loops of the model at N = 10 from 50 MHz on the fits of the earlier model
bench runs (scratch), then the model bench under its CI name at ss (commit d7ee51a, two
workers, build/h-model/r2_ss).

What it gave: the static error at N = 10 now reads +33 ps at tt, +59 ps at ss and +33 ps at ff,
against +25, +44 and +31 ps from the transistor loop bench (before: -7, +4 and -4 ps). In the
bench at ss, 28 of the 29 counted changes relocked in 17 to 103 cycles, the cold start locked
after 1,103 cycles, and 0 of 88 false-lock starts failed. The one miss is the drift from 1.71 V and
125 C to 1.89 V and -40 C, after which the logic did not relock in 162 cycles, so
relock_cycles_max = 162 and relock_runs = 29. The transistor line runs 19.5% slower there at
the same vctrl, and the bench applies that as a reference 19.5% faster on the corner's own model:
597 MHz, above band 0's 569 MHz at the top of the span fitted at 1.71 V (1.46 V). At 1.89 V the
span would reach 1.64 V, which the drift run does not model, so this miss may lie in the drift
run rather than in the line.
