# cp: the idle-node follower sat 40 mV under vctrl at the top of the compliance

What failed: with vctrl held at 1.40 V the idle node vx sat at 1.360 V (tt). Each UP pulse then
moved the source legs' drain nodes by 40 mV between vx and vctrl, and a 100 ps UP pulse gave
0.58 fC against 3.4 fC of DN (code 10).
Cause: the follower was a pair of tied 5-transistor OTAs. At its top the output is its own input,
and the NMOS pair's drains (vdd less a pfet diode, ~0.65 V with |Vt| near 1 V) left the pair no
drain-source voltage.
Fix: two stages, the replica amplifier's input stage (symmetrical NMOS OTA and PMOS OTA) then a
PMOS common-source output with a 15 uA sink, Miller-compensated (0.5 pF, ~5 kOhm). vx now sits
within 2 mV of vctrl at 1.40 V, and the same pulse gives 4.3 fC.
