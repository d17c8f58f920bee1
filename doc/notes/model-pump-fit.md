# Model: the pump fit read no up current from a held input or a low code

**Failed.** The first pump fit swept vctrl by `dc` with up held high: the up current read about
0 or a random spike (10 to 57 uA) at code 1, while dn read 4.8 uA. A transient with up held high
and then with 1 ns up pulses every 4 ns, each code for 25 ns after code 31, still read -0.7 to
-4.7 uA for codes 2 to 16 and 55 uA for code 1 (tt, schematic).

**Cause.** The pump's DC solution is not unique (its replica amplifier), and after a change of
code the amplifier moves the source's gate with the replica's few hundred nA, far slower than a
25 ns segment. A held up input is not how the loop drives the pump either.

**Fix.** The fit measures charge over on-time from trains of 1 ns pulses, at code 31 only, over
vctrl from 0.4 V to vdd - 0.25 V, and scales other codes by code / 31. How long the pump takes to
settle after a change of code, and whether its up current at low codes is right, is the pump's
own bench's to show; the fit does not show it.
