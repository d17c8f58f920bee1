# Transistor run: the replaced period long at ss and ff

Failed: loop bench transistor runs (schematic, N = 10, 500 MHz). The held cycles settled (spread
3.7 ps at ss and 1.9 ps at ff), but the period that ends at the injected edge sat 54.5 ps long at
ss and 42.4 ps at ff, over the 40 ps row. At tt it is 28.6 ps.

| Corner | Band, icp | Held error mean (ps) | Spread (ps) | period_error (ps) |
|---|---|---|---|---|
| tt | 0, 9 | 27.1 | 4.9 | 28.6 |
| ss | 0, 14 | 56.7 | 3.7 | 54.5 |
| ff | 1, 12 | 45.2 | 1.9 | 42.4 |

Cause: the loop settles where the detector sees no net charge. The detector compares copies of
the reference and fb at its own inputs, so the replaced period at osc keeps whatever differs
between those copies and the edges the ring carries. The injected edge's slower travel through
the line (doc/notes/loop-injected-edge-late.md) and the detector into pump offset (pdcp bench,
-32 ps nominal at ss) are both of this kind. Which part is which at ss and ff has not been
traced.
Fix (not made): trim the detector's replica paths so that no net charge falls where the
replaced period equals the others at each corner, and measure the line's delay of the injected
edge against its own edges at ss and ff.
