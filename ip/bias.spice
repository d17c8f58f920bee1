* Bias: beta multiplier, start-up, reg's bias and the three presets

* en (vdd level) low: every branch off, vbn and vcas at vss, vbp at vdd, the presets at vss.
.subckt bias vdd vss en vbp vbn ibias vcas pre_lo pre_v pre_hi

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
* 2/0.15: a few kOhm, to charge reg's 9.8 pF filter fast through its start-up diode.
XMCS vcas enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0
XMCD vcas enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* ---- presets: pre_lo, pre_v and pre_hi for vctrl, each from a replica of reg's follower
* Each stack holds its replica (one 5/0.5 finger of the follower, body at vss) with its source on
* a ladder tap m and its drain well above it, as the follower's drain sits at X: a native follower
* from d sets the replica's gate a, so a = m + Vgs(follower) at every corner and temperature. A
* class-AB pair copies a onto the preset, native up and lvt PMOS down, so the loop capacitor
* settles fast both ways. Each replica's current is taken back out of its tap by a matched sink.

* pre_hi stack
* replica current, 0.3 unit
XMRP_hi d_hi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
* replica: one 5/0.5 finger of the follower
XMR_hi d_hi a_hi m_hi vss sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 nf=1
+ ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)' nrd='0.29/5' nrs='0.29/5' sa=0 sb=0 sd=0
* replica's gate from its drain: d = a + 0.2-0.35 V, the replica's Vds near the follower's
XMS_hi vdd d_hi a_hi vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
* a's sink, above what the gn branch brings in, so XMS always conducts
XMSN_hi a_hi vbn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0
* takes the replica's current back out of the tap
XMMN_hi m_hi vbn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
* class-AB copy of a: gn = a + Vgs(native), gp = a - Vsg(lvt PMOS)
XMBP_hi gn_hi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMBD_hi gn_hi gn_hi a_hi vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMBQ_hi gp_hi gp_hi a_hi a_hi sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMBN_hi gp_hi vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMON_hi nd gn_hi pre_hi vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1 mult=2 m=2
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMOP_hi vss gp_hi pre_hi pre_hi sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 mult=9 m=9
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
* disabled: preset, gn and d to vss
XMOD_hi pre_hi enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMGD_hi gn_hi enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMDD_hi d_hi enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* pre_v stack
XMRP_v d_v vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMR_v d_v a_v m_v vss sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 nf=1
+ ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)' nrd='0.29/5' nrs='0.29/5' sa=0 sb=0 sd=0
XMS_v vdd d_v a_v vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMSN_v a_v vbn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0
XMMN_v m_v vbn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMBP_v gn_v vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMBD_v gn_v gn_v a_v vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMBQ_v gp_v gp_v a_v a_v sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMBN_v gp_v vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMON_v nd gn_v pre_v vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1 mult=2 m=2
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMOP_v vss gp_v pre_v pre_v sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 mult=9 m=9
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMOD_v pre_v enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMGD_v gn_v enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMDD_v d_v enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* pre_lo stack
XMRP_lo d_lo vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMR_lo d_lo a_lo m_lo vss sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 nf=1
+ ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)' nrd='0.29/5' nrs='0.29/5' sa=0 sb=0 sd=0
XMS_lo vdd d_lo a_lo vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMSN_lo a_lo vbn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0
XMMN_lo m_lo vbn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMBP_lo gn_lo vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 nf=1
+ ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0
XMBD_lo gn_lo gn_lo a_lo vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMBQ_lo gp_lo gp_lo a_lo a_lo sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMBN_lo gp_lo vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMON_lo nd gn_lo pre_lo vss sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1 mult=2 m=2
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0
XMOP_lo vss gp_lo pre_lo pre_lo sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 mult=9 m=9
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMOD_lo pre_lo enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMGD_lo gn_lo enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0
XMDD_lo d_lo enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

* output natives' drain switch: a native is on at Vgs = 0, so without it the stages would conduct
* with their gates and outputs at vss
XMOS nd enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0

* ladder: one PMOS unit from vbp into m_hi, high_po down to m_lo, which sits on a thick-oxide
* NMOS diode at low density (64/1). That diode's Vgs falls with temperature and the ladder's
* current rises with it, so pre_hi moves little over temperature while pre_lo falls by about
* 0.25 V from -40 to 125 C, as the span's bottom does; the preset windows of adjacent bands then
* overlap at the hot corners too. Neither moves much with vdd.
XMDS m_hi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XRD1 m_hi m_v vss sky130_fd_pr__res_high_po_0p35 L=18
XRD2 m_v m_lo vss sky130_fd_pr__res_high_po_0p35 L=21
* the diode, fed by one more PMOS unit so that it never starves
XMRB m_lo vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMRN m_lo m_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 W=64 L=1 nf=4
+ ad='64*0.29' as='64*0.29' pd='2*(64+0.29)' ps='2*(64+0.29)' nrd='0.29/64' nrs='0.29/64' sa=0 sb=0 sd=0
XMRD m_lo enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0

Cw_m_hi m_hi vss 1f $ wire estimate
Cw_a_hi a_hi vss 1f $ wire estimate
Cw_d_hi d_hi vss 1f $ wire estimate
Cw_gn_hi gn_hi vss 1f $ wire estimate
Cw_gp_hi gp_hi vss 1f $ wire estimate
Cw_m_v m_v vss 1f $ wire estimate
Cw_a_v a_v vss 1f $ wire estimate
Cw_d_v d_v vss 1f $ wire estimate
Cw_gn_v gn_v vss 1f $ wire estimate
Cw_gp_v gp_v vss 1f $ wire estimate
Cw_m_lo m_lo vss 1f $ wire estimate
Cw_a_lo a_lo vss 1f $ wire estimate
Cw_d_lo d_lo vss 1f $ wire estimate
Cw_gn_lo gn_lo vss 1f $ wire estimate
Cw_gp_lo gp_lo vss 1f $ wire estimate
Cw_nd nd vss 2f $ wire estimate
.ends bias
