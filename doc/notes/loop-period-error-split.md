# Transistor loop: where the replaced period's excess comes from

What failed: the loop bench's transistor runs (schematic, N = 10, 500 MHz) held the replaced
period 25.3 ps long at tt, 43.7 ps at ss and 30.5 ps at ff, over the 40 ps row at ss.

The excess was split from the runs' own waveforms. For each held cycle the injected edge's
crossing of half vreg at A was compared with where fb's blocked rise would have put it (fb's rise
plus the mux's mean fb-to-A delay of the ring's own edges), and each edge's delay from A to osc
was taken for the injected edge and for the ring's own edges.

| Corner | Held error at osc (ps) | Injected edge at A, late by (ps) | Line, A to osc: injected, own (ps) | Difference (ps) | pdcp offset (ps) |
|---|---|---|---|---|---|
| tt | 25.8 | 2.8 | 911.2, 879.7 | 31.5 | -2.1 |
| ss | 46.3 | 19.7 | 834.8, 804.2 | 30.6 | -20.1 |
| ff | 32.3 | 8.8 | 937.2, 910.7 | 26.5 | -4.7 |

The error at osc is the replaced period less the mean of the cycle's other periods, in the last
held cycle. The second column is the detector into pump offset as the loop holds it, and it
agrees with the pdcp bench's nominal offset at every corner (the bench reads the error as fb's
copy less the reference's). The third part is the same at every corner: the line carries the
injected edge about 30 ps slower than its own edges, and the detector, which compares copies of
A, cannot see it. The period after the injected edge is 3 to 11 ps long as well, and with it
the period error (against the mean of all periods) is about 0.9 of the error at osc.

Cause of the slow injected edge, from scratch runs at ss (the loop bench's deck, pump off or on):

| Run | Line difference (ps) | Settled period error (ps) |
|---|---|---|
| As built, 30 cycles | 30.2 | 40.2 |
| Detector on an ideal copy of vreg that draws nothing from it | 25.5 | 35.1 |
| 4 pF more on vreg | 22.2 | 33.0 |
| 20 pF more on vreg, pump off | 11.2 | |

About two thirds of it is vreg's sag under the injected edge. The mux's reference NAND, the
detector's reference replica and the hand-back latch switch only then, and the ring's own park
shifts its draw, so vreg sits about 10 mV lower while that edge crosses the line. The last third
is A's own rise: while the reference drives A, the hold devices on A (muxfb's A·en_ref branch and
mux_hb's A input) turn on and pull their outputs down as A rises, and A's upper half comes later
than on the ring's own edges (20-80 % in 209 ps against 195 ps). The first stage then switches
7 ps later.

The held cycles had not stopped drifting. At ss the same deck run to 30 cycles settled at an
error of 44.6 ps, a period error of 40.2 ps, against 43.7 ps on the bench's held cycles 10 to 14.
The drift is toward a smaller error at every corner, so the bench's figure is the larger one.
After its ringing the loop closes about a fifth of the rest of its way each cycle, and the bench
now runs sixteen cycles before its held ones (at ss with the fix below, the held cycles then
spread 0.46 ps instead of 2.6 ps).

Fix: a 3.9 pF MIM decap on vreg inside the detector, beside its replica paths (ip/pd.spice). The
loop bench in transistor mode then gave period errors of 21.3 ps at tt, 39.7 ps at ss and
27.1 ps at ff (build/h-period/a2_*), and 13.7 ps at tt and 34.2 ps at ss with sixteen cycles
before the held ones (a3_*). The pdcp bench's nominal offsets moved by under 1.4 ps.
A's slower rise under the hold devices is not mended. The detector's copy of the reference path
does not carry it, and a trim of the replica paths would show as offset at A on the pdcp bench.
