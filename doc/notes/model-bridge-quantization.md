# Model: bridges inside the ring quantized its period

**Failed.** The first loop model closed the ring through XSPICE: mux_in as d_nand gates, a
dac_bridge into the Verilog-A line and an adc_bridge out of it. With a 2 ps maximum step the
locked phase error moved in jumps of about 36 ps (34, 34, 32, 30, then -3.5 ps) while vctrl
moved smoothly; the ring's periods read 2007.4 or 2003.4 ps and nothing in between.

**Cause.** An adc_bridge puts its edge on the first time step past the crossing. Inside the
ring every half period passes one bridge, so each is rounded to the step grid and the
compared edge, 2N = 20 half periods after the injected one, carries up to 20 steps of error.

**Fix.** The whole ring path on vreg (mux_in, vcdl, mux_tap, inv) is one continuous-time block,
model/line.va, with the mux as a smooth NAND-NAND of its inputs; bridges only feed the logic
(divn, pd), where one rounding per compared edge does not add up. The locked error now settles
within a few ps of zero.
