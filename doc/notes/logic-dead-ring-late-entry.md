# Logic: a live ring read as dead when its window opens on the reference edge

Failed: logic bench, loop scenario with the line pinned at 1.8 V (tb/logic_loop.sv, scenario 0),
seed model at tt. BRACKET stepped to band 2 (about 485 MHz against 500 MHz, 3% slow) and TRACK
ended after 8 cycles through the dead-ring watch, although the ring ran. A debug run printed the
window opening 40 ps before refd, 10 ps after ref_clk, in every cycle (at 2011.05 ns, refd at
2011.09 ns), and shutting 0.84 ns later. The logic's samples on the two edges of ref_clk read
it high in only 4 of the 11 TRACK cycles, and low in three cycles running, which the watch
takes for a dead ring.
Cause: the seed divider (model/divn.cir) still lets a reference edge in when the window opens on
that edge (doc/notes/window-late-entry.md), so a slightly slow ring does not park to the next
reference edge. Its window then sits between the logic's two samples, and the watch sees no
change for two cycles.
Fix: none in the logic. The divider's en_ref guard (set only after refd has been low for
150 ps) parks such a ring to the next edge, where the falling-edge sample sees the window open.
A loop that is moving passes through this point in about one cycle, so only a ring held there
(pinned, as here) is sent back to PRESET early, where it fails its pass anyway.
