# cp: the DN pair's Vgs mismatch moved charge through a large switch node

What failed: the pdcp bench with 10 mismatch samples at tt spread from -79.7 to +41.2 ps (sigma
40 ps). The pump's regular-Vt NMOS steering pair (8 fingers W 0.42 L 0.15) had about 70 mV of
overdrive with its source at 0.81 V, so it worked as a saturated pair whose sources jumped by its
Vgs mismatch (sigma about 30 mV) at every switch-over. The switch node carried about 60 fF, every
sink finger's drain included, and the offset followed the jump at about 1.3 ps/mV. The replica
sinks were single W 0.5 L 1 fingers, several percent apart from the main sinks, and the idle
buffer could sink only 15 uA of the sources' current in DN-only time.

Cause: the switch node's capacitance times the pair's Vgs mismatch, and the replica's own
mismatch, neither sized for matching.

Fix tried in attempt 4 (doc/attempts/detector_offset-4.md, not in the tree: it has not run in the loop):

| part | before | now |
|---|---|---|
| DN pair | nfet_01v8, 8 x W 0.42 L 0.15, ~70 mV overdrive | nfet_01v8_lvt, one W 1 L 0.15 finger, 0.5 V overdrive at 250 uA, triode at the lock points |
| switch node | every sink drain, about 60 fF | behind lvt cascodes (16 and 2 fingers W 1 L 0.15 at vcn) |
| sinks | W 0.5 L 1 fingers | W 2 L 2 fingers, diode 15 fingers so the unit stays as before |
| idle buffer | PMOS source, 15 uA fixed sink | push-pull, sink up to 14 x 15 uA from vbp |

A wider lvt pair moved channel charge at every edge that did not scale with the code: equal 100 ps
pulses at code 10, vdd/2, tt left -1.55 fC with 4 fingers, -0.67 fC with 2 and -0.32 fC with one
(scratch copy of the cp bench's pulse runs, schematic). At code 9 and 1.0 V one finger leaves
-0.10 fC (-2.6 ps).

After a 100 ps DN-only pulse at code 31 (vdd/2, tt) vx rises 15 mV and is still 1.6 mV high 12 ns
later. The buffer's settling is set by its Miller loop (about 7 ns), not by the sink, which now
takes the whole current; at code 9 the residue is 0.3 mV, about 0.6 ps through the source's drain
node.
