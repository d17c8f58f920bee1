* lpf: REDMUL loop filter. The type-I loop integrates the charge pump's current on one MIM
* capacitor; a transmission gate presets vctrl to pre_v while `preset` (vdd level) is high.
*
* Ports: vctrl vss preset pre_v vdd. doc/blocks.md lists the first four; the fifth, vdd, is
* needed by the gate's inverter and by the PMOS's n-well (a well tied to vctrl or pre_v would
* forward-bias a junction whenever the other one is higher).
*
* Loop capacitor: 4 x (27.2 um)^2 cap_mim_m3_1 = 6.0 pF (2 fF/um2 + 0.19 fF/um of rim).
* Bottom plate (c0, metal3) on vss, top plate (c1, capm) on vctrl, so the plate with the larger
* stray capacitance sits on ground.
*
* Preset switch: 5 tau <= 40 ns at C = 8 pF needs Ron <= 1 kOhm at the preset level. pre_v sits
* near 1.1 V, where both halves of the gate are near threshold (pfet |Vt| ~1 V; nfet Vt ~0.75 V
* with body effect), so the gate is wide. L 0.15 keeps it small; its off leakage and the settling
* (which pre_v's own output impedance slows as much as the gate does) are measured in tb/cp.sp.

.subckt lpf vctrl vss preset pre_v vdd

* loop capacitor, 6.0 pF
xcl vss vctrl sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 mf=4 m=4

* preset inverter: drives only the TG's PMOS gate (about 60 fF); 2/4 gives a ~100 ps edge
xip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xin presetb preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
Cw_presetb presetb vss 2f $ wire estimate

* transmission gate: PMOS W 32 and NMOS W 16, both L 0.15: the two halves together keep Ron near
* 1 kOhm at pre_v ~1.1 V (estimate); the NMOS half carries a pre_v below 0.8 V
xtp vctrl presetb pre_v vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad='32*0.29' as='32*0.29' pd='2*(32+0.29)' ps='2*(32+0.29)' nf=1 mult=1 m=1
xtn vctrl preset pre_v vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad='16*0.29' as='16*0.29' pd='2*(16+0.29)' ps='2*(16+0.29)' nf=1 mult=1 m=1
.ends lpf
