* mux_tap: one-level 4:1 tap mux (doc/blocks.md: vreg vss tap1 tap3 tap5 tap9 band0 band1 T Tb).
* band1 band0 = 00 tap1, 01 tap3, 10 tap5, 11 tap9 (vcdl: 1, 3, 5, 9 stages). Four tristate
* inverters (tinvl) share T; a one-hot select (se, seb) enables one. Every tap crosses the same one
* gate (equal depth), and T is the selected tap inverted: the ring's inversions are the odd stage
* count, this level and inv.
* The selects are decoded off the signal path from band0/band1, which arrive at vdd levels and drive
* vreg gates directly: seb_k = NAND(band bits or their complements), se_k = its inverse. They are
* static while the ring runs; their devices are the cells in use elsewhere (no extra leaf).
* Tb = not T from a skewed inverter (invsl) for the osc level shifter. It lags T by about one
* inverter, but equally on both edges (189/195 ps at 500 MHz, tt), which the shifter's averaging of
* in and not-inb turns into a shift, not a duty error (osc duty 49.3% at 500 MHz, tt).
.subckt mux_tap vreg vss tap1 tap3 tap5 tap9 band0 band1 T Tb
* ---- select decode (static)
Xb0n vreg vss band0 b0n invl
Xb1n vreg vss band1 b1n invl
Xsb0 vreg vss b0n   b1n   seb0 nand2l
Xsb1 vreg vss band0 b1n   seb1 nand2l
Xsb2 vreg vss b0n   band1 seb2 nand2l
Xsb3 vreg vss band0 band1 seb3 nand2l
Xse0 vreg vss seb0 se0 invl
Xse1 vreg vss seb1 se1 invl
Xse2 vreg vss seb2 se2 invl
Xse3 vreg vss seb3 se3 invl
* ---- the mux: one tristate inverter per tap onto T
Xm0 vreg vss tap1  se0 seb0 T tinvl
Xm1 vreg vss tap3  se1 seb1 T tinvl
Xm2 vreg vss tap5  se2 seb2 T tinvl
Xm3 vreg vss tap9 se3 seb3 T tinvl
* ---- complement for the osc level shifter
Xc  vreg vss T Tb invsl
Cw_b0n  b0n  vss 2f $ wire estimate
Cw_b1n  b1n  vss 2f $ wire estimate
Cw_seb0 seb0 vss 1f $ wire estimate
Cw_seb1 seb1 vss 1f $ wire estimate
Cw_seb2 seb2 vss 1f $ wire estimate
Cw_seb3 seb3 vss 1f $ wire estimate
Cw_se0  se0  vss 1f $ wire estimate
Cw_se1  se1  vss 1f $ wire estimate
Cw_se2  se2  vss 1f $ wire estimate
Cw_se3  se3  vss 1f $ wire estimate
Cw_Ti   T    vss 2f $ wire estimate: the four mux outputs joined
.ends mux_tap
