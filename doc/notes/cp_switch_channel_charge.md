# cp: shared steering switches as wide as 31 unit switches injected ~15 fC an edge

What failed: with one steering pair per polarity for all bits, W 0.42 x 32 (the width of the 31
unit switches they replaced), 100 ps pulses at tt, code 10 left static offsets of +6 ps at
vdd/2 but -72 ps at vctrl = 0.4 V (a 100 ps DN pulse gave 6.6 fC, 5 fC being the full current).
Cause: the NMOS switch's channel charge (~15 fC at vctrl = 0.4 V, Vgs ~1.4 V) forms from vctrl
when the switch turns on and splits between vctrl and the sink node when it turns off. It grows
as vctrl falls and does not scale with the code, while the pulse charge does.
Fix: NMOS pair 8 fingers (x 16 gave -41 ps, x 8 -17 ps at 0.4 V). The PMOS pair stays at 24: with
8 the source left saturation at code 31 and vdd - 0.25 V (11% UP/DN mismatch). Complementary
half-size dummies on the same lines did worse (their line load moved the driver skew).
Open: the skewed drivers still set the balance, so it moves with vctrl and corner.
