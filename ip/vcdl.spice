* vcdl: current-starved stages (stg) on vreg, starved lightly from vbn
* (doc/blocks.md: vreg vss vbn A e1 tap1 tap3 tap5 tap9 band0 band1). Each tap is named by the
* count of stages behind it (the plan's first guess of 4, 6, 8, 12 stages gave way to these on the
* line bench):
*   tap1  = s1b, a twin of the first stage driven by A (1 stage)    band 00
*   tap3  = after 3 stages                                          band 01
*   tap5  = after 5 stages                                          band 10
*   tap9  = after 9 stages                                         band 11
* mux_tap is one inverting level (tristate inverters) and inv one more, so each tap sits behind an odd
* count of stages (the ring needs an odd count of inversions). Overhead gates set the fastest band:
* with one stage it reaches about 800 MHz at the top of vreg (tt), so 500 MHz sits inside it; the
* slower taps cover the bottom of the range at the fast corners.
* e1 is the first stage's output (inverted A). The twin s1b keeps tap1 a separate net from e1 and
* carries the same input load as any stage, so A sees two stage inputs.
* Every stage output inside the line carries the next stage and one tinvl input (the tap's mux input,
* or a dmyl), so rise and fall see the same load along the line.
* The first stage after each tap (s2, s4, s6) is a stge held low by band, so the line stops behind
* the selected tap and the idle mux inputs there sit high. Stages left running meet the idle
* tristates in a state set by how long the ring parked, and the injected edge carries that time.
.subckt vcdl vreg vss vbn A e1 tap1 tap3 tap5 tap9 band0 band1
Xs1  vreg vss vbn A     e1    stg
Xs1b vreg vss vbn A     tap1  stg
Xs2  vreg vss vbn e1    off2  s2    stge
Xs3  vreg vss vbn s2    tap3  stg
Xs4  vreg vss vbn tap3  off4  s4    stge
Xs5  vreg vss vbn s4    tap5  stg
Xs6  vreg vss vbn tap5  off6  s6    stge
Xs7  vreg vss vbn s6    s7    stg
Xs8  vreg vss vbn s7    s8    stg
Xs9  vreg vss vbn s8    tap9 stg
* dummy loads: a tap's mux input where a stage feeds no tap (tap1 and tap9 end their chains and
* carry the mux input alone)
Xd2  vreg vss s2    dmyl
Xd4  vreg vss s4    dmyl
Xd6  vreg vss s6    dmyl
Xd7  vreg vss s7    dmyl
Xd8  vreg vss s8    dmyl
* wire estimates: 2 fF on every stage output (the next stage and a mux input or dummy beside it)
Cw_e1    e1    vss 2f $ wire estimate
Cw_tap1  tap1  vss 2f $ wire estimate
Cw_s2    s2    vss 2f $ wire estimate
Cw_tap3  tap3  vss 2f $ wire estimate
Cw_s4    s4    vss 2f $ wire estimate
Cw_tap5  tap5  vss 2f $ wire estimate
Cw_s6    s6    vss 2f $ wire estimate
Cw_s7    s7    vss 2f $ wire estimate
Cw_s8    s8    vss 2f $ wire estimate
Cw_tap9 tap9 vss 2f $ wire estimate
Cw_vbn   vbn   vss 5f $ wire estimate: vbn strap along the ten starve gates
* stop decode (static): off2 in band 00, off4 in 00 and 01, off6 in all but 11
Xb0n vreg vss band0 b0n   invl
Xb1n vreg vss band1 off4  invl
Xn00 vreg vss b0n   off4  n00 nand2l
Xo2  vreg vss n00   off2  invl
Xo6  vreg vss band0 band1 off6 nand2l
Cw_off2 off2 vss 1f $ wire estimate
Cw_off4 off4 vss 2f $ wire estimate
Cw_off6 off6 vss 1f $ wire estimate
.ends vcdl
