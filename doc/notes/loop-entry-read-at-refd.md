# Loop bench: an entered reference edge read as one let pass

Failed: loop bench at ss (schematic, band 0, start search from vctrl 1.1132 V, 0.2% fast). The
first open-loop run read 9, then 20 periods over two reference periods, then 10, and the bench
stopped with "no two running cycles of 10 periods in one reference period".
Cause: the bench took a reference edge as entered where en_ref was high as refd crossed half
supply, but the mux takes refm, about 0.44 ns later at ss. en_ref rose at 42.339 ns against refd
at 42.300 ns and refm at 42.743 ns, so the edge entered the ring and the bench read it as passed.
Even in the running cycles en_ref led refd by only 70 ps at ss, against 515 ps before refm.
Fix: `mdll_deck.ref_cycles` takes each edge at the mux's own reference (`mux_reference()`), as the
window bench already did. The same ss run then reads 9, 10, 10 and 10 periods, one reference
period each (tests/test_mdll_deck.py holds both cases).
