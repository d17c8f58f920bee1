# Layout of the delay line

The ring's analog path is drawn as one block, `line`: the input multiplexer (mux_in), the
starved line (vcdl), the tap multiplexer (mux_tap) and the feedback inverter (inv). It is drawn by
`layout/line.tcl`, a Magic script run by `make layout`, which writes `build/layout/line.gds` and the
capacitance-only extraction `build/layout/line.spice`. Nothing under `build/` is committed.

## Floorplan

The block is a single row. A vreg rail runs along the top edge and a vss rail across the row below
the NMOS band, both in metal1 over their taps, so every device in the block sits on one shared
rail pair. The PMOS devices stand in one band under vreg, inside one n-well tied to vreg along its
whole length. The NMOS devices stand in one band over vss, on substrate tied to vss along its
whole length. A wiring channel of metal2 tracks runs between the two bands, and its upper tracks
run over the PMOS band itself, where a PMOS terminal meets its track with a via on its own contact
column. The PMOS diffusions are aligned on their channel side and the NMOS diffusions on theirs,
so a narrow device's terminals are as close to the channel as a wide one's, and only the sources
reach the rails over the rest of the band.

The starve devices (MS, 40/1 in each stage) stand in a third band on the far side of the vss
rail, folded into ten fingers of 4 um and packed against the row's right end, under the stages.
Each drain reaches its stage's NMOS source over a metal2 strap in that band and a metal3 riser
through the rail, and their gates share a metal1 strap that is the vbn pin. Without this band
they made the NMOS band twice as long as the PMOS band, and every stage's output crossed one.

Devices are placed in the order of the signal path, left to right, and each instance's PMOS and
NMOS start at the same x:

| x order | contents |
|---|---|
| left end | mux_tap (select decode, four tristate inverters onto T, Tb inverter) and inv |
| next | mux_in (muxfb, nand3l, nand2ls, mux_hb) |
| then | the line's stages s1b, s1 and the stop decode, then s2 to s9 with their dummy loads |
| right end | s9, which drives tap9 |

Both multiplexers stand together at the left end, beside the first stages, so the loop of the
fastest band (A, s1b, tap1, T, fb) stays within the left 50 um of the row and is the shortest of
the four. tap3, tap5 and tap9 run back to mux_tap on their own tracks, so the longer wires fall on
the slower bands, where they cost the least. tap9 is the longest wire of the block, and it is in
the slowest band.

## Compared paths

fb and refd each enter one first gate of mux_in (muxfb and nand3l), whose outputs nf and nr meet
in nand2ls. The two first gates are placed side by side, just right of inv, so fb runs from inv to
muxfb over a few micrometres before it goes on to mux_hb. The script does not force nf and nr to
equal wiring: the extraction gives them 13.0 and 11.5 fF (refd's own pin 2.2 fF), and the delay
difference that this leaves between the injected edge and the ring's own edge has not been
measured on the extracted block yet. nf, nr, rh and the four taps are labelled in the layout, so
the extraction keeps their schematic names (xmuxin_nf, xmuxin_nr, xmuxin_rh, tap1 to tap9) for the
loop bench's probes.

## Wiring

Every device has its own columns. A PMOS terminal reaches its track in metal1 along its own
column, up or down. An NMOS terminal reaches up to its track in metal3, so that PMOS and NMOS may
share x without their wires meeting. Each net other than vreg, vss, vbn and the starve drains has one metal2 track in
the channel, and tracks of nets that do not overlap in x share a row. Sources on vreg and vss go
straight up or down to their rail in metal1. Wide devices are folded into fingers of equal width
(at most 3 um for PMOS and 4 um for NMOS), and the fingers' gates are joined by a poly bar on the
channel side.

| layer | use |
|---|---|
| poly, li1 | gates and their bar, contacts |
| metal1 | rails, PMOS terminals, vbn strap |
| metal2 | channel tracks, starve straps |
| metal3 | NMOS terminals, starve risers |

The ports are labelled on metal in the top cell: vreg and vss on their rails, vbn on its strap,
and refd, fb, en_ref, en_fb, band0, band1, A, e1, T and Tb on their tracks.

## Checks

Magic's DRC with the kit's full deck must report no error, and `make layout` prints the count.
`signoff run signoff/line.toml` runs the kit's DRC decks, netgen's LVS against the schematic
netlist of the same block (`ip/line.spice` over the four blocks and their leaves, without the
estimated wire loads, built as `build/layout/line_schematic.spice`), the capacitance extraction,
and the row `drawn_range_high` on the extracted block. The fault `line_tap3_from_s2` wires the
band-01 tristate to s2 in place of tap3, and LVS must fail on it.

## Results

From `signoff run signoff/line.toml` on this layout (verdict OPEN, 21 s of wall time and about
0.5 CPU-min in all):

| check | result |
|---|---|
| DRC, Magic full deck and the kit's KLayout deck | no error |
| LVS, netgen | match, 144 devices after merging, 81 nets |
| area of the bounding box | 2,862 um^2 (155.5 x 18.2 um of drawn shapes, target 2,500) |
| wiring capacitance, extracted | 724 fF in all |
| fault line_tap3_from_s2 | LVS fails, as it must |

| corner | band 00 at the top of vctrl, extracted (MHz) | bare schematic (MHz) | ratio |
|---|---|---|---|
| tt | 536.2 | 931.4 | 0.576 |
| ss | 395.3 | 684.3 | 0.578 |
| ff | 749.1 | 1286.5 | 0.582 |

The figures come from the `line_alone` bench (the block alone, vreg held at the top of vctrl's
span, band 00), extracted with capacitance only, and from the same bench on the block's netlist
without its wire estimates (`signoff sim signoff/line.toml line_alone --schematic`). The drawn line
misses the 500 MHz of range_high at ss. The cause and the fix it needs are in
`doc/notes/line-layout-speed.md`. `doc/plots/line_layout.png` shows the row
(`doc/plots/plot_layout.py`, from the GDS).
