# cp: the detector's pulses died in the pump's input stage

What failed: the first pdcp bench at tt (detector of the tree at that time, pump with its 4/12
input inverters, vctrl held at 1.02 V, code 9) gave no net charge from an error of -26 ps to
+7 ps at A, then 0.46 fC at +11 ps and 2.5 fC at +17 ps: a dead zone of about 35 ps. At ff the
span was -11 to +6 ps.

Cause: the detector's up and dn pulses at zero error were 90-100 ps wide at its NAND outputs, whose
2 um pull-up drove the pump's 16 um of input gate (about 30 fF with the wire). The pins peaked at
1.1-1.2 V, and the pump's first inverter passed only runts, so the switch lines never moved.

Fix, first step: a 1/3 input inverter (N 1 um, P 3 um) and a tapered stage behind it. The pins then
reached vdd and the pdcp bench found offsets of 6.7, -2.2 and 3.8 ps at tt, ss and ff, but the
pump alone (simultaneous pulses from the detector's output cells) still passed nothing below
110 ps at ss: the 1 um NMOS could not pull its 3/9 load down within the pulse.

Fix, second step (now): a 2/4 input inverter (about 12 fF with its wire). The pump alone passes
109 ps pulses at ss and 63 ps at ff, and the charge of equal simultaneous pulses no longer depends
on their width (tt: -0.29, -0.13, -0.05 fC at 113, 158, 198 ps). Its corner spread is in
cp_corner_offset.md.
