* mux_in: the ring's input, A = fb.en_fb + refd.en_ref, NAND-NAND on vreg (doc/blocks.md:
* vreg vss refd fb en_ref en_fb A). Three states: follow fb (en_fb), follow the reference (en_ref),
* park (both low: A held low). The enables reach the b pins at vdd levels, which only turn the
* NMOS harder on and the PMOS harder off.
* Two gates deep on either path. fb and refd each enter the a pin (next to the output) of their first
* NAND. The output NAND is one gate (a doubled pair with swapped inputs doubles the load on nf, nr, A): A
* rises, the compared edge, through one of two alike PMOS in parallel on either path; only A's fall
* differs by the stack position (nf on a, nr on b).
.subckt mux_in vreg vss refd fb en_ref en_fb A
Xnf vreg vss fb en_fb nf nand2l
Xnr vreg vss refd en_ref nr nand2l
Xo  vreg vss nf nr A nand2l
Cw_nf nf vss 1f $ wire estimate: first NAND to the output NAND
Cw_nr nr vss 1f $ wire estimate: first NAND to the output NAND
Cw_A A vss 2f $ wire estimate: output NAND to the line's first stages
.ends mux_in
