* inv: the ring's one inversion, T -> fb (doc/blocks.md: vreg vss T fb).
* fb drives the mux_in NAND, the pd's replica NAND and the fb level shifter (about 12 fF with
* wire), so two invl in parallel: twice the unit drive, the same rise/fall ratio as every vreg gate.
.subckt inv vreg vss T fb
Xi0 vreg vss T fb invl
Xi1 vreg vss T fb invl
.ends inv
