# pd: minimum pulses of 210-230 ps with static flops and a gate-level reset

Failed: the first detector (static master-slave pd_dffr flops, reset = NAND(NAND(UP, DN), win)
driving both flops' reset inputs) gave minimum UP/DN pulses of 210-230 ps at tt, against the
60-100 ps aimed at.

Cause: five loaded gates in the reset loop. q rose through the output NOR's two series PMOS, the
reset net carried about 12 um of gate (both flops' NOR, inverter and master NAND), and every stage
was 40-70 ps.

Fix: a dedicated edge flop, pd_pfdff (clock to its active-low node y in one gate, reset to y in two),
and a one-gate reset, pd_oai21, rst = (UP & DN) | !winp taken from the two y nodes. The minimum
pulse fell to about 130-160 ps at tt (see the bench's min_pulse_ps); still above 100 ps, since a
loaded standard-Vt gate on this kit is about 40 ps at 1.8 V.

Later: the rebuilt detector (pd_edge, 6 devices, and pd_rst with the enable in the same gate) gives
yn pulses of about 170 ps; at the outputs (after inverter, NAND, NAND2x2 into 13 fF) the bench prints
min_pulse_ps = 105 at tt, 73 at ff (vreg 1.1 V). Not shortened further.
