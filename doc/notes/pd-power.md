# pd: 0.31 mW against a budget of 0.1 mW

Failed: the pd bench at tt (ring 500 MHz, reference 100 MHz, vreg 0.9 V) draws about 0.31 mW.

Cause: three replica paths each end in an ls; the fb path toggles at the ring's rate, so its copy of
the mux (four nand2l and an invl on vreg), its ls and the vdd clock branch behind it (three dinv and the
DN flop's clock) switch at 500 MHz. The reference and window paths switch at the reference rate.

Open: gating the fb copy's first NAND with the window (its enable input, now tied high) would stop the
fb path between windows, but makes the compared edge's delay depend on how long before it the window
opened (the NAND's inner node); not done. The ls (its own cell) is the other lever.

Later (rebuilt pd, 238 devices): 317 uW at tt, 333 uW at ff. The fb path still switches at the ring's
rate through its mux_in copy, ls, the DN flop's clock and fb's tap line (g1-g4, two of them four units
wide); the window's own replica path (a third mux_in, invl, ls) adds its share. Not addressed.
