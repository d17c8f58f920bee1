# Model: the window fit's reference skipped an edge

**Failed.** The window-path fit ran the transistor IP with vctrl held and a reference whose high
phase alternated short and long, the long one ending 0.7 ns before the next rising edge, so that
the ring would park while the reference was high. The fit found no en_ref set after a park with
the reference low, and no detector reset.

**Cause.** The divider's en_ref guard waits about 0.9 ns of reference low (tt), longer than the
0.7 ns low phase, so that edge was let pass and the next cycle's timing was not the one the fit
looked for. The reset search also looked for the DN edge only 3 ns before the UP edge.

**Fix.** The ring runs 20% fast, so it parks about 4 ns before the reference edge, inside a long
high phase that ends 3 ns before the next edge; the detector's reset pairs an UP edge with a DN
edge up to a reference period before it.
