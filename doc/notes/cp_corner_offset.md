# cp: the pump's own offset moves with the corner

What failed: equal simultaneous up and dn pulses at the 500 MHz lock points (tt 1.02 V, ss 1.15 V,
ff 1.00 V, code 9), driven through the detector's own output inverters, leave a net charge that
changes sign with the corner:

| corner | about 110 ps | about 160 ps | about 200 ps | as a phase offset |
|---|---|---|---|---|
| tt | -0.29 fC | -0.13 fC | -0.05 fC | -7 to -1 ps |
| ss | +0.70 fC | +0.79 fC | +0.88 fC | +16 to +20 ps |
| ff | -0.34 fC | -0.42 fC | -0.32 fC | -8 to -10 ps |

These are schematic runs of a scratch bench (pump, bias block, 6 pF on vctrl held through 10 Ohm).
The target for the pump alone is 5 ps at every lock point, so ss and ff miss it.

Cause (reasoned from the waveforms, not isolated by a run): the steering switches conduct only near one rail of their gate swing at mid-rail vctrl
(PMOS near ground, NMOS near vdd), and the switch lines are skewed (fast fall, slow rise for the up
pair, the reverse for the dn pair) to keep each pair make-before-break. The point in each slow
edge at which a pair hands over its current follows the PMOS and NMOS strengths, which the
corners move in opposite ways for the two pairs. Stronger final drivers (twice the width) did not
help: they loaded the splitter and slowed the lines at ss.

Fix: not done. The next step is a switch drive whose levels follow vctrl (low swing, the crossing
referred to the pair's common node), or pfet_01v8_lvt steering switches for the up pair so that
both pairs hand over near mid-swing.
