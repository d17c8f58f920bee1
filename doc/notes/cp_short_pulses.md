# cp: 100 ps up/dn pulses were swallowed by the switch drivers

What failed: a 100 ps pulse on up or dn delivered no charge (q_up ~ 0 fC against ~4.7 fC).
Cause: a three-stage true/complement splitter with a weak first stage (0.5/1) and a pass gate that
passed the next inverter's load back onto it. sky130's pfet gives about a third of the nfet's
current, so each stage at fan-out 4-6 took 60-80 ps per edge, longer than the pulse. The steering
switches also conduct only near one rail of their gate swing (PMOS within ~0.15 V of ground, NMOS
within ~0.3 V of vdd at vctrl = vdd/2), so a half-formed gate pulse opens neither.
Fix: one 4/12 inverter at each pin, then a two-stage splitter (inverter pair against pass gate and
inverter), minimum 0.42 um switches, the up lines skewed to cross low and the dn lines to cross
high, and the splitters fed so that UP and DN start and end on the same paths. At tt, code 10,
vctrl = vdd/2, 100 ps pulses give 3.5 fC each (4.7 fC would be the full current for 100 ps)
and simultaneous UP and DN leave -0.04 fC (about -1 ps).
Open: the switch thresholds move with vctrl, so UP and DN differ toward the compliance ends
(-4.4 fC, about -81 ps of static offset, at vctrl = 0.4 V; +0.9 fC at vdd - 0.4 V; tt). A
low-swing switch drive (line levels that follow vctrl) is the next step. The skew that balances
tt does not hold over corners: at vdd/2, ss gives +2.1 fC (+132 ps; the dn pulse is nearly
swallowed, 0.5 fC) and ff -2.7 fC (-53 ps).
