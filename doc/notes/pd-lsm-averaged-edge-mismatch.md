# pd: the matched level shifter's averaged edge made the replica paths bimodal

What failed: in mismatch samples the fb replica path of the detector ran about 43 ps early or
43 ps late against the nominal run, with few samples in between. A scratch copy of the pdcp bench
that times every stage at equal pin times (tt, schematic) gave these skews of fb's replica path
against the reference's, less the same skew at the bench's copies of the ring's mux:

| run | replica less mux skew | lsm stage, ref / fb | next inverter, ref / fb |
|---|---|---|---|
| nominal | +5.0 ps | 214 / 212 ps | 103 / 103 ps |
| sample 1 | -45.2 ps | 221 / 196 ps | 94 / 81 ps |
| sample 2 | -42.8 ps | 206 / 204 ps | 100 / 77 ps |
| sample 6 | +47.1 ps | not timed | not timed |

The old pdcp bench's samples spread from -45 to +41 ps for the same reason.

Cause: lsm drove its output from both sides of its cross-coupled pair, the early fall of x and the
late rise of y, as ls does for duty. Between the two the output stood on a shelf near 1.15 V (tt)
for about 200 ps, the first squaring inverter behind it took 103 ps, and where a few millivolts of
mismatch put the shelf against that inverter's threshold decided whether the edge came early or
late.

First fix, failed: out driven from x alone (A), y's inverter kept only as a load. At tt the lsm
stage fell to 155 ps and the inverters behind it to 42 and 51 ps, and four samples read +4.4,
-4.2, +17.3 and +21.4 ps against +5.7 ps nominal. But out's fall then waited for x's rise through the weak
cross-coupled PMOS, and in the pd bench at ss (vreg 0.9 V) fb's copy, toggling at 500 MHz, never
fell in time: rf stayed high and the bench saw no fb clock.

Fix: out rises with x alone (A, no pull-up from y) and falls with y's early fall as well, through
C in series with MNI, an lvt NMOS gated by inb. On a rising edge inb has fallen before y's late
rise, so nothing fights A; on a falling edge out goes low as soon as y does. The pd bench at ss
(vreg 0.9 V) then clocks both flops. Three tt samples of the stage-timing bench give the lsm
stages of the two paths within 6 ps of each other and the squaring inverters within 4 ps; what
remains of the replica's spread lies in the first two vreg gates, copies of the mux's own.

The same runs showed dn rising 19 ps after up behind the flops at tt: dnq drove two steering
NANDs and upq one. A dummy NAND on upq (XSY, b tied low, as XSB sits while Detect is clear)
brings that to under 2 ps.

Open: the pd bench, whose vreg is a source at 0.9 V with fb at 500 MHz, reads the detector's own
offset (UP less DN at zero error at the copies of A) at -26.5 ps at tt and -106 ps at ss with this
lsm, against +2.2 and -60.5 ps with the averaged one. fb's copy, toggling every nanosecond, comes
out early against the reference's, which toggles once a window. The likely cause, reasoned from
the figures and not isolated by a run, is x's slow return to vdd through the weak PMOS, which
leaves the next rise a shorter swing. The pdcp bench at the 500 MHz lock points (vreg 1.07 V at
tt, 1.21 V at ss) does not show it. Whether any lock point pairs a fast fb with a vreg this low
has not been checked.
