# bias: the first pre_lo and pre_hi did not track the follower

What failed: pre_lo and pre_hi taken as two more taps of pre_v's vdd divider, each with its own
native replica diode and class-AB copy, put vreg at the presets 0.10-0.16 V higher at 125 C than
at -40 C (tt, 10 kOhm load on vreg), moved the presets by 0.6 V per volt of vdd, and at -40 C
left all three outputs at one voltage (ss and tt, 1.71 V).

Cause: three faults at once. (1) A native diode has Vds = Vgs, about 0 to 0.1 V, so the replica
ran in triode while the follower runs saturated: its Vgs did not follow the follower's over
temperature (36 mV against 150 mV). (2) Each replica's 3-7 uA flowed into the divider's taps,
and that current rises with temperature with the bias current. (3) The class-AB pair's PMOS
diode had no headroom at -40 C (its gate node at 2 mV), so the outputs' offset moved by 50 mV.

Fix: each replica (one 5/0.5 finger of the follower) now has its drain held 0.2-0.35 V above its
gate by a small native follower, and its current is taken back out of its tap by a matched sink.
The taps hang on a current-fed high_po ladder over a thick-oxide NMOS diode at low density
instead of a vdd divider, so they move 10-50 mV over the supply range, pre_hi holds within about
0.1 V over temperature and pre_lo falls with it, as the span's top and bottom do. The class-AB
pair uses lvt PMOS. The three stacks cost about 0.16 mW more than pre_v's alone did.
