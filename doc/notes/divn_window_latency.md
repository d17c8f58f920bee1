# divn: window opened too late behind e1v

What failed: in tb/divn.sp at tt (ring 500 MHz, N = 10) the reference edge came only 237 ps after
en_ref rose, and en_ref fell only 342 ps before fb did: about 780 ps from A's Nth falling edge to
en_ref, and 660 ps from the injected edge to the hand-back, where D is 1 ns. At ss this would miss.

Cause: the window flop was a static six-NAND flop clocked two inverters behind e1v (150 ps of clock
buffer, 170 ps clock-to-q into four gates), then unit-size NAND3 and NOR2 gates each driving a port
with wire (about 150 ps a stage).

Fix: the window is a NAND latch set by NAND(armed, e1v) and cleared by NAND(!armed, e1v), two gates
from e1v (armed only moves while e1v is low); en_fb and en_ref come from double-size NAND3 and NOR2;
the counter's clear and the N register's clock hang off their own inverters instead of en_fb and win.
