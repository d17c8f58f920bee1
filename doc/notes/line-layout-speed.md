# Drawn line: little more than half the speed of its schematic

What failed: the drawn line (layout/line.tcl, extracted with capacitance only) does not reach
500 MHz at ss. On its own, with vreg held at what the schematic regulator gives at the top of
vctrl and band 00 selected (line_alone bench, `signoff run signoff/line.toml`), it ran as follows.

| corner | drawn and extracted (MHz) | bare schematic (MHz) | ratio |
|---|---|---|---|
| tt | 536.2 | 931.4 | 0.576 |
| ss | 395.3 | 684.3 | 0.578 |
| ff | 749.1 | 1286.5 | 0.582 |

The bare schematic is the same block's netlist without its estimated wire loads (`signoff sim
signoff/line.toml line_alone --schematic`). On the schematic regulator, bias and filter (line_top
bench) the drawn line gave 529.6, 389.5 and 740.1 MHz against 919.1, 673.1 and 1271.6 MHz.

Cause: the row gives every device its own diffusion and takes every terminal that is not on a rail
to a metal2 track in the channel between the PMOS and NMOS bands (15 tracks, 6.6 um high, the
upper half over the PMOS band). A ring
node has 4 to 14 such terminals, each a vertical wire of several micrometres beside its
neighbours' wires, and a track of 15 to 45 um, so it carries tens of femtofarads of wiring (33, 36
and 28 fF on A, T and fb in the first version, 22, 22 and 21 fF now) against the 2 fF of the
schematic's estimate, on a stage load of 30 to 45 fF.

Tried, at tt in the line_alone bench unless named:

| change | band 00 (MHz) |
|---|---|
| first row: both bands packed apart, starve devices in the NMOS band | 471.3 |
| each instance's PMOS and NMOS started at the same x (line_top bench) | 461.7 |
| empty tracks beside every ring net, 29 tracks (line_top bench) | 464.7 |
| fingers of 1.5 and 2.5 um in place of 3 and 5 | 411.1 |
| starve devices in a band of their own under the vss rail | 481.7 |
| diffusions aligned on the channel side of each band | 514.8 |
| terminal wires at minimum width | 521.7 |
| upper tracks over the PMOS band | 536.7 |
| starve band shortened to fingers of 4 um and packed under the stages (area 4,299 to 2,862 um^2) | 536.2 |
| NMOS fingers of 3 um in place of 4 (area 2,740 um^2, not kept) | 525.9 |
| tracks of 0.28 um at a pitch of 0.42 um (DRC errors in the starve straps, not kept) | 539.1 |

The vertical wires set the figure: shorter ones helped, and shorter tracks or wider track spacing
did not.

Fix, not done: the ring's gates must be drawn as cells whose PMOS and NMOS drains meet inside the
cell over a short strap, with shared diffusion in series stacks and a shared gate for each
complementary pair, so that only the nets between cells reach a channel. The static nets (band,
select and stop decode, en_ref, en_fb) could also leave the channel for one of their own. A faster
drawn line also needs the schematic's margin: range_high_margin holds the schematic at 625 MHz so
that 0.8 of it still makes 500 MHz, and this layout gives 0.58.
