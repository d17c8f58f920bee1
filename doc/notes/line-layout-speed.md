# Drawn line: half the speed of its schematic

What failed: the drawn line (layout/line.tcl, extracted with capacitance only) does not reach
500 MHz at tt and ss. On its own, with vreg held at what the schematic regulator gives at the top
of vctrl and band 00 selected (line_alone bench, signoff/line.toml), it ran as follows.

| corner | drawn and extracted (MHz) | bare schematic (MHz) | ratio |
|---|---|---|---|
| tt | 471.3 | 930.6 | 0.506 |
| ss | 347.6 | 682.9 | 0.509 |
| ff | 657.9 | 1285.3 | 0.512 |

The bare schematic is the same block's netlist without its estimated wire loads (`signoff sim
... --schematic`). On the schematic regulator, bias and filter (line_top bench) the drawn line gave
465.1 MHz at tt against 919.1 MHz for the bare schematic.

Cause: the row gives every device its own diffusion and takes every terminal that is not on a rail
to a metal2 track in the channel between the PMOS and NMOS bands (16 tracks, 7 um high). Each
ring node therefore carries a track of 15 to 45 um and 4 to 14 vertical wires of several
micrometres, about 30 fF of wiring on A, T and fb (33, 36 and 28 fF in the extraction) against the
2 fF that each schematic node carries as its estimate. The stage's own load is about 30 to 45 fF,
so the wiring nearly doubles each delay. Two changes to the script were tried at tt and did not
move the figure: starting each instance's PMOS and NMOS at the same x (461.7 MHz, shorter tracks
but a longer row) and leaving empty tracks beside every ring net (464.7 MHz, with 29 tracks).

Fix, not done: the ring's gates must be drawn as cells whose PMOS and NMOS drains meet inside the
cell over a short strap, with shared diffusion in series stacks and folded devices, so that only
the nets between cells reach the channel. The starve devices (MS, 40/1 in each stage) make the
NMOS band twice as long as the PMOS band, and should move to a band of their own beside the vss
rail, so that each stage's output crosses one stage and not a starve device too. A faster drawn
line also needs the schematic's margin: range_high_margin holds the schematic at 625 MHz so that
0.8 of it still makes 500 MHz, and this layout gives 0.51.
