# Layout of the delay line

The ring's analog path is drawn as one block, `line`: the input multiplexer (mux_in), the
starved line (vcdl), the tap multiplexer (mux_tap) and the feedback inverter (inv). It is drawn by
`layout/line.tcl`, a Magic script run by `make layout`, which writes `build/layout/line.gds` and the
capacitance-only extraction `build/layout/line.spice`, and prints the DRC count, the area and the
extracted wiring capacitance of the loop nodes A, tap1, T, fb, nf and nr. Nothing under `build/`
is committed.

## Floorplan

The block is one row of gate cells on a shared rail pair, with the starve devices in a band of
their own under the vss rail. From the bottom up:

| band | height (um) | contents |
|---|---|---|
| vbn | 0.33 | the starve gates' poly bar under a metal1 strap, the vbn pin |
| starve | 6.67 | the ten starve devices (MS, 40/1), six fingers of 6.67 um each |
| vss rail | 0.90 | metal1 over a continuous p-tap |
| NMOS | 4.00 | NMOS diffusions, aligned on the channel side |
| channel | 4.40 | nine metal2 tracks at a pitch of 0.46 um |
| PMOS | 4.00 | PMOS diffusions, aligned on the channel side, in one n-well |
| vreg rail | 0.90 | metal1 over a continuous n-tap |

With the clearances between the bands, the block is 99.6 x 22.1 um (2,206 um^2, target 2,500).

Cells are placed along the row in this order, so that the fastest band's loop (T, fb, nf, A, tap1)
lies within 25 um and the line folds back on itself:

| x (um) | cells |
|---|---|
| 0-17 | tap select decode (band inverters, four NAND2, four inverters) |
| 17-39 | tristate quad: the four enable pairs (MPE 24 um, MNE 8 um) on the left, the four output pairs on the right |
| 39-44 | Tb inverter (invsl), the feedback inverter (two invl as two fingers on one fb drain), s1b |
| 44-54 | mux_hb's fbb and h inverters, mux_hb |
| 54-64 | muxfb, nand2ls, nand3l |
| 64-91 | s1, s2, d2, s9, s3, s8, d8, s4, d4, s7, d7, s5, s6, d6 |
| 91-99 | stop decode |

The stages after s1 are folded: s2 to s5 run to the right on every other slot and s6 to s9 come
back in the slots between, so that tap9 leaves from beside s2 and every stage drives a neighbour
two slots away. The two output pairs of the quad each share one T drain (tap9 and tap5 devices,
tap3 and tap1 devices), so T is one 6 um track with five pins. s1b stands beside the feedback
inverter, so tap1 returns to its tristate over 6 um, and A runs back to it from nand2ls. mux_hb
stands between s1b and muxfb, mirrored so that its A gates face nand2ls, and nand3l stands beside
nand2ls on the far side from muxfb, both off the path from T to A. nand2ls has its two PMOS on one
A drain over the shared A drain of its two NMOS stacks, so A leaves the cell on one strap.

## Cells

Each cell is written as two token lists on shared columns, one for the PMOS band and one for the
NMOS band, alternating diffusion columns (a net) and gate columns (a net and a width). The script
draws from these lists:

- a gate column with the same net in both bands is one poly line through the channel, with one
  contact on the net's track; the poly narrows to 0.15 um once it leaves the diffusion;
- a diffusion column with the same signal net in both bands is one li1 strap through the channel,
  so each gate's PMOS and NMOS drains meet inside its cell;
- a diffusion used once, between two gates, is a series node: it gets no contact and no wire
  (the NAND stacks' inner nodes, muxfb's n2, mux_hb's n3 and p2);
- an inner node with more than one contact (mux_hb's p1, n1 and n2, muxfb's p1 and n1, the gated
  stages' pm, the tristates' pe and ne) is joined by a metal1 strap across its own contact columns,
  on the rail side of the band, and never reaches the channel;
- a diffusion between gates of unequal width is a jog, 0.45 um wide, whose wider part keeps
  0.075 um off the narrower gate's end cap.

The tristates' pe and ne nodes need a contact on every finger of their enable device (MPE is
24 um, six fingers of 4 um), and their straps run up to 21 um over the quad.

## Channel

Every net that leaves a cell has one metal2 track, 0.14 um wide with a pad at each via, and nets
that do not overlap in x share a track row. Where a net comes down from the PMOS band and another
net rises from the NMOS band in the same column, the rising net takes a track at least two rows
lower, so the poly and li1 of the two never meet. The static
selects band0 and band1, which feed both decoders at the two ends of the row, keep a track only
beside their gates; their pieces are joined by a metal2 line over the PMOS band through metal3
risers, so they do not pass the ring's cells.

| layer | use |
|---|---|
| poly | gates, through the channel where both bands share the net |
| li1 | contacts, drain straps, pins from a diffusion to its track, sources to the taps |
| metal1 | rails, via pads, inner-node straps beside the diffusions, vbn strap |
| metal2 | channel tracks, band0 and band1 over the PMOS band, starve straps |
| metal3 | band0 and band1 risers, starve risers through the vss rail, rail ties |
| metal4 | one plate over each band, tied to its rail |

The ports are labelled on metal in the top cell: vreg and vss on their rails at the quad's end of
the loop, vbn on its strap, and refd, fb, en_ref, en_fb, band0, band1, A, e1, T and Tb on their
tracks. nf, nr, rh, the four taps and s2, s4, s6, s7 and s8 are labelled too, so the extraction
keeps their schematic names for the benches' probes.

## Starve band and vbn

Each stage's starve device is folded into six fingers of 6.67 um, as many as the row's length
holds. Its drains are joined by a metal2 strap in the band and a metal3 riser through the vss rail
to the stage's NMOS source; straps that overlap in x take different heights. The gates share a
poly bar along the band's bottom edge with the metal1 vbn strap over it. No signal track comes
near vbn: the channel is on the far side of the NMOS band, and the vss plate covers the band from
above. A drain's metal1 stops at its strap, so the largest coupling from a switching net to vbn
is that of a stage's own starve drain contacts beside its gate fingers (at most 2.7 fF, from one
stage's source node). vbn carries 63 fF of wiring in all, 42 fF of it to vss.

## Rails

The rails are metal1, 0.9 um wide, with a metal4 plate over each band (5.2 um over the PMOS band
and vreg rail, 12.6 um over the NMOS, vss rail, starve and vbn bands) tied to its rail every 5 um by a stacked
via. The vreg and vss pins sit at the quad, the loop's end of the row. A resistor ladder of these
(metal1 0.125 ohm/sq, metal4 0.047 ohm/sq, 11.3 ohm a via stack) gives 2.3 ohm from the pin to
the farthest gate of the fastest loop (s1, about 28 um away) against 4.2 ohm on metal1 alone, and
a static drop of 0.26 mV with 0.25 mA drawn evenly by the cells from the quad to s2 (hand
calculation, budget 1 mV). No decap is drawn on vreg in the block.

## Compared paths

fb enters muxfb and refd enters nand3l, and their outputs nf and nr meet in nand2ls from either
side, so each runs to a neighbour: the extraction gives nf 4.2 fF and nr 4.4 fF of wiring. The
line_paths bench (no row) measures the delay from fb's rise to A's and from refd's rise to A's, the
first in the free-running ring and the second as the reference edge is injected into the parked
ring. Its refd is an ideal edge, so only the change between the schematic and the drawn block
means anything:

| corner | fb to A minus refd to A, extracted (ps) | bare schematic (ps) | added by the layout (ps) |
|---|---|---|---|
| tt | 63.7 | 54.2 | 9.5 |
| ss | 96.2 | 81.5 | 14.7 |
| ff | 40.9 | 35.4 | 5.5 |

The fb path grows by 31.6 ps at tt and the reference path by 22.1 ps: fb itself carries 6.3 fF of
wiring, which slows the edge that starts the fb path, while refd is an ideal edge in both runs. The
difference is well above the 1 ps that a matched pair of paths would leave, and it has not been
traced to the detector's replica paths, which see the same fb.

## Wiring budget

Wiring capacitance of each ring node in the extraction (capacitance only, every capacitor on the
node counted whole, `make layout`), against the 2 fF that the schematic estimates for most of them:

| node | loop of band | wiring (fF) | track length (um) |
|---|---|---|---|
| A | every band | 8.1 | 21.5 |
| T | every band | 6.7 | 6.2 |
| fb | every band | 6.3 | 13.5 |
| nf | every band | 4.2 | 6.4 |
| tap1 | 00 | 3.0 | 5.5 |
| e1 | 01, 10, 11 | 2.3 | 1.4 |
| s2 | 01, 10, 11 | 4.7 | 7.5 |
| tap3 | 01, 10, 11 | 9.8 | 39.2 |
| s4 | 10, 11 | 5.0 | 8.9 |
| tap5 | 10, 11 | 11.3 | 50.1 |
| s6, s7, s8 | 11 | 4.7, 4.4, 3.7 | 8.6, 9.9, 4.5 |
| tap9 | 11 | 6.8 | 35.5 |
| nr | reference path | 4.4 | 5.5 |
| Tb | osc shifter only | 1.1 | 0.6 |

The block's wiring is 399 fF in all. The taps return to the quad over the loop's cells, so tap3,
tap5 and tap9 are the largest nodes, and the slower bands run 3 to 6 points of the ratio below
band 00. Running the taps as lines over the PMOS band instead, like band0 and band1, was tried
and gave them 11 to 15 fF, so they stay in the channel.

## Checks

Magic's DRC with the kit's full deck must report no error, and `make layout` prints the count.
`signoff run signoff/line.toml` runs the kit's DRC decks, netgen's LVS against the schematic
netlist of the same block (`ip/line.spice` over the four blocks and their leaves, without the
estimated wire loads, built as `build/layout/line_schematic.spice`), the capacitance extraction,
and the rows `drawn_range_high` and `drawn_pre_hi` on the extracted block. The benches line_top and
line_paths have no rows and are run by hand. The fault
`line_tap3_from_s2` wires the band-01 tristate to s2 in place of tap3, and LVS must fail on it.

## Results

From `signoff run signoff/line.toml` on this layout (verdict OPEN on drawn_pre_hi, about
0.5 CPU-min in all):

| check | result |
|---|---|
| DRC, Magic full deck and the kit's KLayout deck | no error |
| LVS, netgen | match |
| area of the bounding box | 2,206 um^2 (99.6 x 22.1 um, target 2,500) |
| wiring capacitance, extracted | 399 fF in all |
| fault line_tap3_from_s2 | LVS fails, as it must |

Fastest band at the top of vctrl (line_alone bench, the block alone on the vreg that the schematic
regulator gives there), extracted with capacitance only, against the same bench on the block's
netlist without its wire estimates (`signoff sim signoff/line.toml line_alone --schematic`):

| corner | extracted (MHz) | bare schematic (MHz) | ratio |
|---|---|---|---|
| tt | 810.8 | 931.4 | 0.871 |
| ss | 592.3 | 684.3 | 0.866 |
| ff | 1133.1 | 1286.5 | 0.881 |

Every band at the top of vctrl, extracted over bare schematic (`--at band=0,1,2,3`):

| corner | band 00 | band 01 | band 10 | band 11 |
|---|---|---|---|---|
| tt | 0.871 | 0.837 (509.7 MHz) | 0.808 (375.9) | 0.810 (257.4) |
| ss | 0.866 | 0.834 (374.1) | 0.805 (275.9) | 0.807 (189.2) |
| ff | 0.881 | 0.847 (707.1) | 0.818 (519.9) | 0.820 (355.0) |

The bare schematic's band 11 at ss (234.5 MHz) comes from the same deck run for 30 ns, because its
first edge after 3 ns came at 6.8 ns and the 15 ns run counted too few edges.

Fastest band with vctrl on the bias block's pre_hi (line_pre_hi bench, schematic regulator, bias
and filter around the drawn line), row `drawn_pre_hi`:

| corner | extracted (MHz) | bare schematic (MHz) | ratio |
|---|---|---|---|
| tt | 641.7 | 747.0 | 0.859 |
| ss | 488.8 | 568.8 | 0.859 |
| ff | 841.1 | 971.7 | 0.866 |

The drawn line misses 500 MHz at pre_hi at ss. The cause, the fix and what is left are in
`doc/notes/line-layout-speed.md`. `doc/plots/line_layout.png` shows the block
(`doc/plots/plot_layout.py`, from the GDS).
