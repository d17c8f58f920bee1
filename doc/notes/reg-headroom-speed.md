# reg: band 0 short of 625 MHz at ss for want of headroom

What failed: the line bench gave fmax 587.5 MHz at ss, 1.71 V, 125 C (band 0 at the top of the
span, schematic), against the 625 MHz that an extracted ring at 0.8 of its schematic needs to
reach 500 MHz. vreg stopped at 1.18 V there, and at 1.14 V at -40 C.

Cause: the regulator's top is X = vdd - Vgs(cascode). The 100/1 native cascode needed 0.44 V
(125 C) to 0.52 V (-40 C) at the line's current, and the 40/0.5 follower under it was in triode
near the top, another 40-60 mV. The ring itself was near its best: a scratch sweep of the
tristate mux's sizes moved fmax by under 1%, and a forced vreg showed about 1 MHz per mV at ss.

Fix: cascode 400/1 (Vgs about 0.1 V lower), follower 120/0.5 (half the triode drop), and the vcas
filter's capacitor grown with the cascode's gate-drain capacitance (9.8 pF with 500 kOhm, RC
4.9 us). The top of vreg rose 80-120 mV at ss, and band 0 reaches 650 MHz (125 C) and 656 MHz
(-40 C) at ss, 1.71 V (line bench, schematic, with the input mux of the same run). The reg bench
gives at least 53.4 dB of rejection at 5 MHz over the preset window and at the 500 MHz lock point
(ff; 55.5 dB at ss), 55.9-59.2 dB at the top of the span, and a start-up to within 10 mV of
6.8-8.6 us, inside the sequencer's BIAS wait of 1,024 cycles (10.24 us at 100 MHz).
