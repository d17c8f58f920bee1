* Ring input multiplexer
.subckt mux_in vreg vss refd fb en_ref en_fb A

* A = fb.(en_fb | A.en_ref) + refd.en_ref.rh, two gates deep on either path
* The output NAND has both inputs alike, so A rises alike from fb and from the reference.
* en_fb and en_ref enter the first gates themselves: the park and the entry take one gate each.
* Hand-back: once the injected edge has raised A, fb's gate holds A (A.en_ref), and once fb is
* high too, rh lets the reference go; A then falls with fb, and rh stays low until en_ref does.
Xnf vreg vss fb en_fb A en_ref nf muxfb
Xnr vreg vss refd en_ref rh nr nand3l
Xo  vreg vss nf nr A nand2ls
Xhb vreg vss A fb en_ref rh mux_hb

Cw_rh rh vss 1f $ wire estimate: hold latch to the reference's NAND
Cw_nf nf vss 1f $ wire estimate: first gate to the output NAND
Cw_nr nr vss 1f $ wire estimate: first gate to the output NAND
Cw_A A vss 2f $ wire estimate: output NAND to the line's first stages
.ends mux_in
