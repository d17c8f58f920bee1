# Loop: the injected edge slows with the park before it

What failed: on a 100 ps reference step the transistor loop's imposed cycle read 122 ps at tt
(126 at ss, 105 at ff), the next cycle −70 ps, and the tail rang for five cycles. The model gave
about 100, −37 and a tail that died in two cycles, so model_agreement and
model_agreement_tail failed at every corner (doc/attempts/model_agreement-1.md).

Cause: the line's delay depends on how long the ring stayed parked. In the loop bench's
transistor run at tt (schematic, run of build/h-main/lt_tt) the injected edge's A-to-osc delay
exceeds the ring's own rising edges' by 23 ps after a 290 ps park, 32 ps at the settled 390 ps,
54 ps at 490 ps (the imposed cycle) and 61 ps near 550 ps, and the four periods after it run
18, 24 and 32 ps long in all after parks of 340, 390 and 490 ps. Near the lock the injected
edge gains 0.2 to 0.25 ps for every picosecond of park (0.26 at ss, 0.06 to 0.2 at ff).

The regulator is not the cause. vreg stands higher after a longer park (1.014 V after 60 ps,
1.018 V after 400 ps, 1.035 V after 1 ns, open-loop run of the whole loop at tt), which speeds
the line. With vreg held by a source in a diagnostic copy of that run, the park still moved the
delay from tap1 to T from 253 ps (180 ps park) to 323 ps (650 ps) and 375 ps (20 ns). The time
sits in mux_tap: tap1 to T grows while the starved stage and inv change little. Its delay
follows where the park's falling edge stands in the line's unused stages behind tap1: with s6
still high at the injected edge T rose in 263 to 266 ps, with s6 falling or low in 297 to
347 ps, and the floating nodes of the idle tristates (ne of the tap5 tristate 0.45 V against
0 V) change with it. A copy with the tristates' enable devices moved next to T ran at half
speed from their drain load and could not test the idea.

The same memory sets part of the replaced period's error: at the lock point the injected edge
is 31 to 35 ps slower than a ring edge at tt and ss, about what the period rows measure there.

The model also took the ring's rising and falling transits as equal, while the transistor fb
is high for 53.3 % of a period at tt. The detector compares fb's rise, so the model locked with
its reference about 70 ps later after the park than the transistors did.

Fix: the model's ring (model/ring.va) has a park timer. The injected edge takes dinj(L) longer
and the first fall after it dnext(L), read from a table of six points. It also has rise_frac, the
share of the period from a rise of the mux's logic to fb's fall. fit.fit_park fits both at the
corner's 500 MHz point from one transistor run of the whole IP with vctrl held and the pump
off, the reference edges moved by −90 to +400 ps one at a time. The loop bench's model side runs
it after the block fits. For the circuit, the tap mux should present no floating node to T
(enable devices at T, sized for its load) or the line should stop behind the selected tap.
Either change is outside this model.
