# mux_in: a power-up state in which the reference could never enter

Failed: whole transistor loop, tt, band 0, vctrl 1.09 V by .ic, pump off, 3 reference cycles. The
operating point came up parked (en_fb low, A low, fb high) with en_ref high and the hold latch set
(rh low). The reference's NAND was held off, so A never rose; fb never fell, so the divider never
handed back and en_ref never fell to clear the latch: no edge of A in 60 ns.
Cause: the latch held on en_ref alone, and only a hand-back clears en_ref.
Fix: the latch holds only while A is high or fb is low (rh = !(en_ref·(A·(fb + h) + h·!fb))). After
a real injection A stays high until fb falls, and fb stays low until well after the divider's
hand-back; a state with A low and fb high clears it.
