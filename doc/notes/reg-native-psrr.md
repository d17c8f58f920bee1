# reg: a 3.3 V native cascode gives 35 dB PSRR, not 51

What failed: the first reg (nfet_03v3_nvt follower 40/0.5 under an nfet_03v3_nvt cascode 48/0.5,
gate on vdd - 0.36 V through 1 MOhm / 0.5 pF) gave 33-36 dB from vdd to vreg at 5 MHz at tt.
Cause: the 3.3 V native has a low output resistance; at 5 MHz it divides drain ripple by only 7-18
(17-25 dB, L 0.5-0.9 um, Vds 0.2-0.5 V), so two in series give about 40 dB at best. Its longest bin
is 0.9 um, and that bin's Vt is 0.2-0.3 V higher, which costs the top of vreg. The filter was also
short: 0.5 pF against the cascode's gate-drain capacitance to vdd left 25 dB on its gate.
Fix: cascode is an nfet_05v0_nvt 100/1 (32-36 dB at Vds 0.45 V) with its gate on vdd (no drop,
its Vgs of about 0.49 V is its own headroom), filter 1 MOhm / 3 pF, and a 5 V native diode across
the resistor for a fast start. The follower stays 03v3_nvt 40/0.5 for its low Vgs.
