# Drawn line: little more than half the speed of its schematic

What failed: the first drawn line (one device per diffusion, every terminal on a shared metal2
channel) did not reach 500 MHz at ss. On its own, with vreg held at what the schematic regulator
gives at the top of vctrl and band 00 selected (line_alone bench, `signoff run
signoff/line.toml`), it ran at 536.2, 395.3 and 749.1 MHz at tt, ss and ff, 0.58 of the same
block's bare schematic (931.4, 684.3 and 1286.5 MHz, `signoff sim signoff/line.toml line_alone
--schematic`), and its area was 2,862 um^2 against 2,500.

Cause: that row gave every device its own diffusion and took every terminal that was not on a rail
to a metal2 track in the channel (15 tracks, 6.6 um high), the NMOS ones up through metal3 via
stacks. A ring node had 4 to 14 such terminals, each a vertical wire of several micrometres beside
its neighbours' wires, and a track of 15 to 45 um, so A, T and fb carried 21 to 22 fF of wiring
against the schematic's 2 fF estimate, on a stage load of 30 to 45 fF. Shorter vertical wires
helped and wider track spacing did not, so the count and length of the terminals set the speed.

Fix: the row is now drawn as gate cells (`doc/layout.md`). Each cell joins its PMOS and NMOS drains
in one li1 strap, shares one poly line between a PMOS and an NMOS gate of the same net, and leaves
the inner nodes of its stacks uncontacted. Only the nets between cells reach the channel. The
steps, each checked DRC clean and LVS-matched in `signoff run signoff/line.toml`, band 00 at the
top of vctrl, extracted:

| change | tt (MHz) | ss (MHz) | ff (MHz) | ratio at ss | area (um^2) |
|---|---|---|---|---|---|
| first row, one device per diffusion | 536.2 | 395.3 | 749.1 | 0.578 | 2,862 |
| gate cells, tristate output pairs side by side on T, nand3l and mux_hb off the path from T to A | 704.9 | 517.7 | 983.9 | 0.757 | 2,802 |
| enable devices left of the output pairs, mux_hb's halves overlapped, channel pitch 0.46 um | 731.3 | 536.2 | 1020.4 | 0.784 | 2,685 |
| tracks 0.14 um wide with pads at the vias | 748.4 | 547.9 | 1044.6 | 0.801 | 2,685 |
| band0 and band1 over the PMOS band, 12 tracks in place of 14 | 763.4 | 558.7 | 1065.9 | 0.816 | 2,590 |
| clearances cut to the rules, vbn strap over its gate bar | 766.3 | 561.3 | 1070.5 | 0.820 | 2,432 |
| inner nets joined beside their diffusions, dummies as one finger, line folded, 10 tracks | 779.0 | 570.3 | 1087.9 | 0.833 | 2,260 |
| metal4 plates over both bands tied to the rails | 774.4 | 567.1 | 1082.1 | 0.829 | 2,260 |
| mux_hb and nand3l between inv and muxfb | 767.8 | 561.8 | 1071.4 | 0.821 | 2,260 |
| gate poly at 0.15 um through the channel | 774.4 | 568.2 | 1081.1 | 0.830 | 2,260 |
| nand3l beside nand2ls on the far side from muxfb | 775.9 | 568.7 | 1084.0 | 0.831 | 2,260 |
| channel margins 0.36 um, mux_hb mirrored | 779.0 | 570.9 | 1087.9 | 0.834 | 2,252 |
| s1b beside the feedback inverter (tap1 6.0 to 3.1 fF, A 7.7 to 9.0 fF) | 795.1 | 582.5 | 1111.1 | 0.851 | 2,252 |
| nand2ls with one A drain for its PMOS and its NMOS stacks | 800.7 | 585.4 | 1119.4 | 0.855 | 2,252 |
| the tristates' pe and ne in metal1 beside their diffusions, 9 tracks | 810.8 | 592.3 | 1133.1 | 0.866 | 2,206 |

Moving mux_hb next to the feedback inverter gave up about 1% of band 00 for the slower bands (e1
meets s2 directly, fb runs shorter), and moving s1b beside the inverter then gained 2% in band 00
alone. Band 00 now runs at 0.87 to 0.88 of its bare schematic and the slower bands at 0.80 to 0.85.
The loop nodes carry A 8.1, tap1 3.0, T 6.7, fb 6.3, nf 4.2 and nr 4.4 fF of wiring, which
`make layout` prints. Without any wiring, the drawn devices alone (the extraction's own junction
areas) run band 00 at 724.0 MHz at ss, faster than the bare schematic's 684.3, so the whole
remaining loss is wiring.

What is left: with vctrl on the bias block's pre_hi instead of the top of vctrl (line_pre_hi
bench, row drawn_pre_hi), the drawn line gives 641.7, 488.8 and 841.1 MHz, 0.86 to 0.87 of the
bare schematic's 747.0, 568.8 and 971.7 MHz. At ss the bare schematic is only 14% above 500 MHz
there, and the drawn line would need 0.88 of it. Closing that needs either a faster schematic at pre_hi
(a higher pre_hi, or more margin in range_high_margin, which holds the schematic at 625 MHz at the
top of vctrl only) or a drawn line at 0.88, which this single row does not reach: A and fb
each still reach mux_hb (8.1 and 6.3 fF), and the taps return to the quad over the loop's cells
(tap3, tap5 and tap9 carry 7 to 11 fF each), which also leaves the slower bands 3 to 6 points
below band 00, so the drawn bands overlap less than the schematic's. A second row folded back under the first would bring the taps and mux_hb closer.
