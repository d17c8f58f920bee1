# obuf: the line driver, not obuf, moves the duty cycle

What was seen: tb/obuf.sp at tt, 500 MHz: duty 49.99% at clk_out (obuf's output), but 40.7% at the
output of sky130_fd_sc_hd__clkbuf_16 driving 1 pF: its output rises 563 ps and falls 377 ps after
clk_out (hvt PMOS against standard NMOS, one pF at 500 MHz).

Cause: the kit cell's own rise/fall asymmetry at this load; obuf keeps osc's duty as specified.

Fix: none in obuf (its figure is duty_pct at clk_out). Where the duty row is taken at the driver's
output, the driver or its load must change, or obuf must be given a deliberate skew; the bench
prints duty_out_pct so that the distortion stays visible.
