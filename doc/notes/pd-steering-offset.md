# pd: 45 ps of offset from unbuffered steering gates

Failed: with the steering as one gate each (up = OAI21(dnn, detb, upn), dn = NOR(dnn, det)) driving the
cp's 13 fF, the pd bench at tt gave offset_ps = -45 and up/dn pulses of 72/117 ps from flop pulses of
about 170 ps.

Cause: the two outputs came through different gates with weak pull-ups (the OAI's single 1 um PMOS,
the NOR's series pair) into the load, and yn of the DN flop carried one more gate than yn of the UP
flop; the slow output edges ate the pulses unequally.

Fix: both outputs inverter, NAND, NAND from their flop (up = NAND2x2(not UP, not(DN & Detect)),
dn = NAND2x2(not(DN & !Detect), high)), each yn loaded by pd_rst and one dinv. offset_ps = 2.4 at tt.
