* Delay line with both multiplexers
* The drawn block (layout/line.tcl): mux_in, vcdl, mux_tap and inv as one cell, ports in the order
* that its layout labels them. The drawn netlist carries extracted wiring in place of the Cw_
* estimates of the four blocks.
.subckt line vreg vss vbn refd fb en_ref en_fb band0 band1 A e1 T Tb
Xmuxin  vreg vss refd fb en_ref en_fb A mux_in
Xvcdl   vreg vss vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl
Xmuxtap vreg vss tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv    vreg vss T fb inv
.ends line
