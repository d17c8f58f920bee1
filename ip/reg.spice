* reg: the line's supply. A native NMOS follower (gate vctrl, source vreg) whose drain X is held
* by a second native, a cascode whose gate is vcas (vdd while enabled, 0 when off) through an RC
* filter, so vdd ripple is divided twice (cascode, then follower) before it reaches vreg. A mirror
* of ibias sinks a floor current from vreg so the follower stays biased while the ring is parked;
* a 2 pF MIM decap feeds the ring's edge spikes.
* vreg = vctrl - Vgs(native, body at vss): about 0.15 V above vctrl at the bottom of the
* compliance, 0.1-0.25 V below it near the top; the top is capped by X = vdd - 0.4 V.
* vcas low (bias disabled) turns the cascode off and vreg falls to vss through the sink.
* Ports: vdd vss vctrl vcas ibias vreg (doc/blocks.md).
.subckt reg vdd vss vctrl vcas ibias vreg

* cascode: nfet_05v0_nvt 400/1 (40 fingers). The 3.3 V native at its longest (0.9 um) divides
* drain ripple by only 7-18 (17-25 dB); this one, at Vds = Vgs = 0.4-0.5 V, by 40-60 (32-36 dB).
* Its gate sits at vdd (filtered), so X = vdd - Vgs. Width buys the top of the span: at 100 um
* Vgs was 0.44-0.52 V and band 0 topped out at 588 MHz (ss, 1.71 V); at 400 um it is about 0.1 V
* less, paid for in gate-drain capacitance that the vcas filter's capacitor grows with.
XMC vdd vcasf x vss sky130_fd_pr__nfet_05v0_nvt W=400 L=1 nf=40
+ ad='400*0.29' as='400*0.29' pd='2*(400+0.29)' ps='2*(400+0.29)' nrd='0.29/400' nrs='0.29/400' sa=0 sb=0 sd=0

* follower: nfet_03v3_nvt 120/0.5 in 24 fingers. L 0.5 um (the shortest bin): its Vt is about 0.2 V
* below the 0.6-0.9 um bin's, which keeps the top of vreg up. Near the top of the span it runs
* out of drain headroom and enters triode; 120 um halves that drop against 40 um (vreg top +40 mV
* at ss). Drain ripple is divided by about 10 (20 dB) at Vds 0.3 V.
XMF x vctrl vreg vss sky130_fd_pr__nfet_03v3_nvt W=120 L=0.5 nf=24
+ ad='120*0.29' as='120*0.29' pd='2*(120+0.29)' ps='2*(120+0.29)' nrd='0.29/120' nrs='0.29/120' sa=0 sb=0 sd=0

* vcas filter: 500 kOhm (xhigh_po, 2 kOhm/sq, 87.5 um at 0.35 um) into 9.8 pF MIM (70 um square):
* 40 dB at 5 MHz for ripple through the resistor; the capacitor is sized against the cascode's
* gate-drain capacitance (to vdd), the divider that brings the rest of vdd's ripple onto the gate.
XRF vcas vcasf vss sky130_fd_pr__res_xhigh_po_0p35 L=87.5
XCF vcasf vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* fast charge at start-up: a 5 V native diode (Vt about 0.45 V at this source level) takes vcasf to
* within 0.45 V of vcas at once; the RC (4.9 us) does the rest. Off (Vgs = 0) once settled.
XDF vcas vcas vcasf vss sky130_fd_pr__nfet_05v0_nvt W=1 L=1 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0

* floor-current sink: ibias (10 uA from bias) into a 2/1 diode, the bias page's NMOS unit; the
* mirror takes 8 units, 80 uA, about the line's own draw at mid-span (0.08 mA; 0.17 mA at the top),
* so the follower's current changes about 2:1 when the ring parks (vreg steps up about 55 mV at
* pre_v, tt). More units shrink that step at 18 uW each. L 1 um for mirror accuracy; the mirror's
* Vdsat (0.2 V) sits far below the lowest working vreg.
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0
XMS vreg ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=8 m=8
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0

* decap on vreg: 2 pF MIM (31.65 um square effective, 2 fF/um2); top plate on vreg, bottom on vss
XCD vreg vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* wire estimates
Cw_x x vss 10f $ wire estimate: cascode source to follower drain, wide strap
Cw_vcasf vcasf vss 3f $ wire estimate
Cw_ibias ibias vss 3f $ wire estimate
Cw_vreg vreg vss 20f $ wire estimate: follower, sink and decap strap
.ends reg
