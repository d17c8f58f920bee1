# lpf: the preset gate needs a vdd port

What failed: doc/blocks.md gives lpf the ports vctrl vss preset pre_v, but a transmission gate
driven from `preset` needs an inverter supply and an n-well bias for its PMOS. A well on vctrl
or pre_v forward-biases a junction whenever the other node is higher; no other node of the four
is at vdd.
Fix: ip/lpf.spice has a fifth port, vdd, after the four listed ones:
`lpf vctrl vss preset pre_v vdd`. ip/redmul_ana.spice and doc/blocks.md still show four.
