# Ring too slow: the fastest band does not reach 500 MHz

Failed: with taps after 4, 6, 8, 12 stages the line bench gives fmax (tap4, top of the span)
408 MHz at tt and 291-385 MHz at ss (1.71/1.89 V, -40/125 C); the plan needs 500 MHz at ss, 1.71 V
and aims at 650. The bands also overlap by 100-150%: they differ too little to be worth four.
Cause: besides the stages, every half period crosses seven vreg gates: mux_in 2 (255 ps at tt),
mux_tap 4 (445-485 ps), inv 1 (80-125 ps), against 4 stages at 106 ps each. The gates run on vreg,
whose top is 1.27 V at tt and 1.17 V at ss, 1.71 V, -40 C, with lvt PMOS at their 0.35 um minimum
length and lvt NMOS whose threshold is near 0.55 V: 80-120 ps a gate.
Tried: standard PMOS at 0.15 um (17% faster at the top, ring dead below vreg 0.9 V), wider nand2l
PMOS (no gain: its own gate load grows), stage NMOS at 0.15 um and a larger starve (+11%, kept).
Not fixed. Needed: fewer gates in the loop (a 2-level tap mux such as AOI22 + NAND2; taps after
fewer stages), and a higher vreg top from reg; the tap plan should then be re-chosen on this bench.
