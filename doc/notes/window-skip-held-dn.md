# Whole loop: a reference edge let pass read as a 20 ns DN

Failed: whole transistor loop, tt, band 0, start 3% slow (482 MHz), pump on after two cycles. At
62.57 ns the park came 0.15 ns before the reference edge at the mux, after refd had risen at the
divider, so the edge was let pass (as intended). The window's copy opened 4 ps after the
reference's copy: UP was not set, fb's compared copy set DN, and DN held while the ring waited a
whole reference cycle parked. vctrl fell from 0.970 V to 0.841 V in two cycles, the wrong way.
Cause: the harmonic detector sampled winr two inverters after rr and read it open, so Detect did
not steer the DN.
Fix: the harmonic detector samples the window late (now win itself two dinvd late, about 0.6 ns,
two inverters after rr), so a window that opens too late for the UP flop always reads shut and
sets Detect: the DN then charges UP, as a slow ring must. The same start then pulled vctrl up at
every compare and settled (window bench, tt).
