# Line: the stages behind the selected tap carried the park into the injected edge

What failed: the injected edge's A-to-osc delay grew with the time the ring stayed parked
(doc/notes/loop-park-memory.md). In the park fit's deck (the whole IP, vctrl held, pump off,
reference edges moved one at a time) at ss, band 0, a park 400 ps longer than the ring's own half
period added 25.3 ps to the injected edge over an entry with no park, and 150 ps of park alone
about 40 ps (scratch run of fit_park's deck outside the loop bench, tree before this change,
schematic).

Cause: every stage of vcdl ran in every band. Behind the selected tap the park's falling edge was
still travelling down the line when the reference entered, and the idle tristates of mux_tap met
it with inner nodes (pe, ne) left at levels set by where that edge stood, so T's rise after the
park carried a load that depended on the park's length.

Fix: the first stage after each tap (s2, s4, s6) is a gated stage (stge), held low by a static
decode of band0 and band1 in vcdl, so the line stops behind the selected tap. Every idle mux input
behind it then sits high. With its input high an idle tristate's NMOS pair ties ne to T, which is
low through the whole park, and its PMOS pair leaves pe alone, so the mux meets the injected edge
in the same state after any park. A low idle input would tie the larger pe (the 24 µm enable
PMOS's drain) to T, which does not pull it fully low, so its level would again follow the park.
Taps ahead of the selected one (tap1 in bands 01 to 11, tap3 in 10 and 11) still switch, in step
with A, and settle before the park ends.

The first stge put its enable PMOS between MP and out (5 µm). Its drain load and series drop
slowed band 1 by 9% at ff, 125 °C, 1.71 V, and band 1's frequency at pre_hi (447 MHz) then fell
below band 0's at pre_lo (486 MHz), so preset_cover failed there (−39 MHz). The enable PMOS now
sits at the rail (10 µm), where its drain is only the inner node: band 1 reaches 509 MHz at pre_hi
in a scratch copy of the line bench's preset runs, faster than before the change (491 MHz),
because vreg stands higher with fewer stages running.

The idle ne nodes now load T on every rise in band 0, which costs band 0 about 1 to 4% of its top
frequency (range_high_margin at ss, 125 °C, 1.71 V: 626.4 MHz against 637.7 before, line bench).

What the park still moves: with the line stopped, the injected edge comes earlier after a longer
park. The regulator's load falls while the ring is parked, and vreg stood 5 to 7 mV higher at the
injected edge after a park 550 ps longer, so a 400 ps longer park takes 7.5 ps (tt) and 8.7 ps
(ff, band 1) off the injected edge; at ss the figure is −0.1 ps (same scratch runs, this tree).
The injected edge also runs 15 to 20 ps slower than the ring's own edges at any park near lock,
an offset that the period rows carry and this fix does not touch.

The park fit reads the figure (park_delay_ps) from its own run and from a short run whose one late
reference edge parks the ring about 550 ps longer, because its own offsets never park the ring
400 ps beyond its half period at ff. It counts an edge as entered when en_ref is high at A's rise:
after a short park en_ref sets between refd's edge and refm's, and park_samples, which reads
en_ref at refd's edge, drops such entries (at ss two of three in the short run). The fit also
leaves out entries after a missed reference edge: at ss, with the line stopped, the ring parks
about 300 ps less at the fit's vctrl, three of six entries missed an edge, and their 20 ns parks
carried the median, and with it the table's span, away from every other sample.

With the line stopped, the whole transistor loop from pre_v at tt (make loop, tree of f7b9bd4,
schematic) locked at cycle 17 and settled at 17.4 ps of replaced-period error, with no sign of the
ringing that the earlier line's park memory gave it (lock at cycle 24 after six or seven ringing
cycles, doc/notes/loop-held-cycles-ringing.md).
