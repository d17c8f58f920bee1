* inv: the ring's one inversion after the tap mux, T -> fb (doc/blocks.md: vreg vss T fb).
* fb drives the mux_in NAND, the pd's replica NAND and the fb level shifter (about 30 fF with
* wire), so two invl in parallel (P 5, N 3 in all): twice the unit drive at the unit's P/N ratio.
.subckt inv vreg vss T fb
Xi0 vreg vss T fb invl
Xi1 vreg vss T fb invl
.ends inv
