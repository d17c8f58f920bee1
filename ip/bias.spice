* bias: constant-gm (beta multiplier) reference with res_high_po, start-up and enable, and the
* project's bias outputs (doc/blocks.md):
*   vbn   gate of the core's NMOS diode nfet_01v8 2/1 at 10 uA (tt)
*   vbp   gate of the core's PMOS diode pfet_01v8 4/1 from vdd at 10 uA (tt)
*   ibias 10 uA sourced into reg's own NMOS diode
*   vcas  reg's cascode gate bias: vdd while enabled (reg filters it), vss when disabled
*   pre_v preset for vctrl: a native replica of reg's follower stacked on a vdd divider, so vreg
*         lands near the middle of the working span at each corner, copied out by a class-AB
*         stage so the loop capacitor settles fast from either side
* en (vdd level) low: every branch off, vbn and vcas at vss, vbp at vdd, pre_v at vss.
.subckt bias vdd vss en vbp vbn ibias vcas pre_v

* ---- enable: enb = not en
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nrd='0.29/0.5' nrs='0.29/0.5' sa=0 sb=0 sd=0

* ---- core: I = 2/(un Cox (W/L) R^2) (1 - 1/sqrt(K))^2 with K = 4
* M1 the NMOS unit diode 2/1 (vbn); M2 four units over RS; M3/M4 PMOS 4/1, M4 the PMOS unit diode (vbp)
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0
XM2 vbp vbn nr vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=4 m=4
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0
XM3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XM4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
* RS: 325 ohm/sq high_po, about 9 kOhm, sets 10 uA at tt (tuned on tb/bias.sp). Over corners the
* current runs from 6.9 uA (ss, -40 C) to 15 uA (ff, 125 C): high_po's +0.5e-3/K offsets process
* (ss and ff within 6% at one temperature) but not mobility's fall with temperature.
XRS nr vss vss sky130_fd_pr__res_high_po_0p35 L=8.1
* filter caps, 0.46 pF each: the line's twelve starve mirrors hang on vbn and kick it at each edge
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---- power-down: vbn to vss, vbp to vdd
XMPN vbn enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nrd='0.29/0.5' nrs='0.29/0.5' sa=0 sb=0 sd=0
XMPP vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0

* ---- start-up: while vbn is low, su is pulled up by a weak long PMOS and MSU draws current
* through the M4 diode; once vbn reaches its working level MSD holds su low and MSU is off
XMSP su enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMSD su vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMSX su enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMSU vbp su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* ---- ibias: one PMOS unit, 10 uA into reg's diode
XMIB ibias vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0

* ---- vcas: vdd through a PMOS switch while enabled (reg filters it; the cascode there has the
* headroom it needs with its gate at vdd), pulled to vss when disabled, which turns reg off.
* 2/0.15: a few kOhm, to charge reg's 3 pF filter fast through its start-up diode.
XMCS vcas enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0
XMCD vcas enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* ---- pre_v: a replica of reg's follower stacked on a vdd divider, copied out by a class-AB stage
* stack: about 4 uA (PMOS 1.2/1, 0.3 unit, drawn narrow) down a native diode (gn -> a); from a,
* under 1 uA leaves through a PMOS diode (a -> gp) and a 0.42/2 sink, the rest (3.2 uA) through
* XMR, the replica: a native diode (a -> m), the follower's device and length, its source on m and
* body at vss as the follower's is on vreg. So a = m + Vgs(native). m = 0.96 V at tt: about
* 0.32 vdd from the divider plus XMR's current into its 95 kOhm; the span's top tracks vdd and its
* floor does not, so the middle tracks vdd by about half. Nothing has to balance at m or a: XMR
* takes what the PMOS diode leaves. Tuned on tb/reg.sp: vreg at pre_v near the span's middle.
XMBP gn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMBD gn gn a vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
* PMOS diode 4/0.5: wide, so its Vsg (0.94 V at 0.7 uA) leaves its sink a little headroom
XMBQ gp gp a a sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMBN gp vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMR a a m vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
* divider about 300k/140k (xhigh_po, 2 kOhm/sq at 0.35 um), 2 uA; switched off with the bias
XMDS dt enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XRD1 dt m vss sky130_fd_pr__res_xhigh_po_0p35 L=52
XRD2 m vss vss sky130_fd_pr__res_xhigh_po_0p35 L=24
* output pair (diamond): native 2 x XMBD and PMOS 9 x XMBQ share pre_v, 14 uA quiescent at tt,
* pre_v = a + 53 mV (the PMOS side runs at 20x its diode's density); either side's overdrive
* grows with the error, so the stage slews the loop capacitor both ways far beyond its bias. The native's drain goes through a PMOS switch: a native
* is on at Vgs = 0, so without it the stage would conduct with gn and pre_v both at vss.
XMOS nd enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0
XMON nd gn pre_v vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1 mult=2 m=2
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMOP vss gp pre_v pre_v sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 mult=9 m=9
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
* disabled: gn and pre_v to vss (the PMOS sources are off with vbp at vdd)
XMOD pre_v enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMGD gn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* wire estimates
Cw_enb enb vss 2f $ wire estimate
Cw_nr nr vss 2f $ wire estimate
Cw_su su vss 1f $ wire estimate
Cw_dt dt vss 1f $ wire estimate
Cw_m m vss 2f $ wire estimate
Cw_a a vss 2f $ wire estimate
Cw_gn gn vss 1f $ wire estimate
Cw_gp gp vss 1f $ wire estimate
Cw_nd nd vss 1f $ wire estimate
.ends bias
