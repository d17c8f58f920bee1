* Replica-biased charge pump

.subckt cp vdd vss up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl

*---------------------------------------------------------------------------------------------
* unit current from the line's starve bias
* The unit is taken from vbn, the gate the line's starve devices share, so that the pump current
* follows the line's bias over corners and temperature; icp[4:0] scales it. vbn (bias unit W 2 L 1,
* 10 uA) feeds a PMOS diode whose mirror sets the local NMOS diode vnl of 16 fingers W 0.5 L 1,
* the finger of every current-setting NMOS below (0.625 uA a finger). The sinks stay off the
* shared vbn line itself: only their drain kicks reach vnl, and a 0.8 pF MIM holds it.
xbv   vpl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1  $ 10 uA from vbn
xbd   vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1  $ PMOS diode
xbp   vnl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1  $ 10 uA into vnl
xbn   vnl vnl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=16 m=16  $ diode, 16 fingers
xcn   vnl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1  $ 0.8 pF
Cw_vpl vpl vss 2f $ wire estimate
Cw_vnl vnl vss 10f $ wire estimate: sink gate line

*---------------------------------------------------------------------------------------------
* current array. Bit k is one enable switch (gate icpk, high = on) whose drain ek feeds two
* sinks of the same finger (W 0.5 L 1 at vnl): the main sink, 8 x 2^k fingers (5 uA x 2^k), and
* the replica sink, 2^k fingers (one eighth). Sharing the switch means the replica sees the same
* source degeneration as the main sink and follows the code with no logic of its own.
* Enable W 2 L 0.15 a unit (m = 2^k): about 3 mV at 5.6 uA.
xe0   e0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1  $ bit 0 enable
xn0   sn vnl e0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=8 m=8  $ main sink 5 uA
xr0   snr vnl e0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=1 m=1  $ replica sink 0.625 uA
Cw_e0 e0 vss 1.5f $ wire estimate
xe1   e1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=2 m=2  $ bit 1 enable
xn1   sn vnl e1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=16 m=16  $ main sink 10 uA
xr1   snr vnl e1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=2 m=2  $ replica sink 1.25 uA
Cw_e1 e1 vss 2f $ wire estimate
xe2   e2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=4 m=4  $ bit 2 enable
xn2   sn vnl e2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=32 m=32  $ main sink 20 uA
xr2   snr vnl e2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=4 m=4  $ replica sink 2.5 uA
Cw_e2 e2 vss 3f $ wire estimate
xe3   e3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=8 m=8  $ bit 3 enable
xn3   sn vnl e3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=64 m=64  $ main sink 40 uA
xr3   snr vnl e3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=8 m=8  $ replica sink 5 uA
Cw_e3 e3 vss 5f $ wire estimate
xe4   e4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=16 m=16  $ bit 4 enable
xn4   sn vnl e4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=128 m=128  $ main sink 80 uA
xr4   snr vnl e4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=16 m=16  $ replica sink 10 uA
Cw_e4 e4 vss 9f $ wire estimate
Cw_sn sn vss 15f $ wire estimate: main sink drains to the switch pair
Cw_snr snr vss 2f $ wire estimate

*---------------------------------------------------------------------------------------------
* sources: one PMOS source for all codes (W 4 L 1, 32 fingers: 4.8 uA a finger at code 31, the
* bias contract's density, Vdsat ~0.2 V) and its replica (4 fingers, one eighth), both at vp from
* the replica amplifier. Their Cgs (~0.8 pF) holds vp against the drains' kicks.
xps   sp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=32 m=32  $ main source, code x 5 uA
xpr   spr vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=4 m=4  $ replica source
Cw_sp sp vss 10f $ wire estimate
Cw_spr spr vss 2f $ wire estimate
Cw_vp vp vss 5f $ wire estimate

*---------------------------------------------------------------------------------------------
* steering: the source current goes to vctrl while UP is on (upc low) and to vx otherwise (upt
* low); the sink current likewise (dnt high to vctrl, dnc high from vx). One pair per polarity
* for all bits, W 0.42 L 0.15 fingers. The channel charge a switch moves at each edge grows with
* its width and does not scale with the code (NMOS x 32 gave -72 ps of static offset at vctrl =
* 0.4 V, x 8 -17 ps; tt, code 10), so the NMOS pair is 8 fingers. The PMOS pair is 24: at 155 uA
* and vctrl = vdd - 0.25 V a narrower one pushes the source's drain sp out of saturation (8
* fingers: 11% UP/DN mismatch there). The replica's switches are one eighth, held on, so the
* replica sees the main pair's drop.
xpo   vctrl upc sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=24 m=24  $ UP to vctrl
xpi   vx upt sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=24 m=24  $ UP idle to vx
xno   vctrl dnt sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=8 m=8  $ DN from vctrl
xni   vx dnc sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=8 m=8  $ DN idle from vx
xpw   vrep vss spr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=3 m=3  $ replica, on
xnw   vrep vdd snr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=1 m=1  $ replica, on
Cw_vrep vrep vss 3f $ wire estimate
*---------------------------------------------------------------------------------------------
*---------------------------------------------------------------------------------------------
* up/dn drivers
* Each pin sees one 2/4 inverter (about 12 fF with its wire). The 4/12 input of the first pump left
* the detector's 100-200 ps pulses as runts (no charge below about 100 ps at tt, 200 ps at ss); a 1/3
* input then starved its own next stage at ss (no charge below 110 ps). A tapered stage then feeds the splitter, which makes true and
* complement with equal depth:
*   x -> inv a (2/6) -> xb -> inv d -> T    (two inversions)
*   x -> pass gate (4/8, always on) -> xd -> inv c -> C    (one inversion)
* A pump pulse starts when the idle switch opens and ends when the output switch opens. The PMOS
* switches conduct only with their gate near ground at mid-rail vctrl, the NMOS ones only near vdd,
* so the up lines' final inverters fall fast and rise slowly (make before break, crossing low) and
* the dn lines' the other way. The up splitter is fed through an even chain and the dn splitter
* through an odd one, so that both pulses start on the T path and end on the C path.
* up: x = up (2/4, 3/9); T = upt takes the sources off vx, C = upc (low) steers them into vctrl.
xuiap upi0 up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xuian upi0 up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xuibp upx upi0 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad='9*0.29' as='9*0.29' pd='2*(9+0.29)' ps='2*(9+0.29)' nf=1 mult=1 m=1
xuibn upx upi0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='3*0.29' as='3*0.29' pd='2*(3+0.29)' ps='2*(3+0.29)' nf=1 mult=1 m=1
xuap upb upx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='6*0.29' as='6*0.29' pd='2*(6+0.29)' ps='2*(6+0.29)' nf=1 mult=1 m=1
xuan upb upx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xudp upt upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xudn upt upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xugp upd vss upx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xugn upd vdd upx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xucp upc upd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='3*0.29' as='3*0.29' pd='2*(3+0.29)' ps='2*(3+0.29)' nf=1 mult=1 m=1
xucn upc upd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
Cw_upi0 upi0 vss 1f $ wire estimate
Cw_upx upx vss 2f $ wire estimate
Cw_upb upb vss 1f $ wire estimate
Cw_upd upd vss 1f $ wire estimate
Cw_upt upt vss 10f $ wire estimate: switch line
Cw_upc upc vss 10f $ wire estimate: switch line
* dn: x = not dn (2/4, 2/6, 4/12); T = dnc (low) takes the sinks off vx, C = dnt (high) steers
* them onto vctrl.
xdiap dni0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xdian dni0 dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xdibp dni1 dni0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='6*0.29' as='6*0.29' pd='2*(6+0.29)' ps='2*(6+0.29)' nf=1 mult=1 m=1
xdibn dni1 dni0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xdicp dnx dni1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xdicn dnx dni1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xdap dnb dnx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='6*0.29' as='6*0.29' pd='2*(6+0.29)' ps='2*(6+0.29)' nf=1 mult=1 m=1
xdan dnb dnx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xddp dnc dnb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xddn dnc dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nf=1 mult=1 m=1
xdgp dnd vss dnx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xdgn dnd vdd dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xdcp dnt dnd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xdcn dnt dnd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nf=1 mult=1 m=1
Cw_dnx dnx vss 2f $ wire estimate
Cw_dni0 dni0 vss 1f $ wire estimate
Cw_dni1 dni1 vss 1f $ wire estimate
Cw_dnb dnb vss 1f $ wire estimate
Cw_dnd dnd vss 1f $ wire estimate
Cw_dnt dnt vss 8f $ wire estimate: switch line
Cw_dnc dnc vss 8f $ wire estimate: switch line

*---------------------------------------------------------------------------------------------
* repl: replica amplifier, (+) vrep, (-) vctrl, output vp. vrep high means the sources give
* more than the sinks take: vp rises. Two transconductors share the output:
* - NMOS pair (works for vctrl above ~0.8 V) in a symmetrical OTA: its drain currents are
*   mirrored to vp by a PMOS and an NMOS mirror, so vp can swing down to ~0.2 V even when the
*   input sits at 1.55 V (a 5-transistor OTA would stop near 0.85 V, above the vp the sources
*   need at the top of the compliance);
* - PMOS pair (vctrl below ~0.9 V) with an NMOS mirror load (its output reaches ~1.1 V at the
*   bottom, above the vp needed there).
* Tails 5 uA each (NMOS W 1 L 1 from vbn, PMOS W 2 L 1 from vbp); pairs W 4 / W 8 at L 0.5 near
* weak inversion keep their Vgs near Vt. Both pairs are weak between ~0.5 V and ~0.85 V (their
* tails lack headroom there); the loop gain there comes mostly from the replica stage, and the
* mismatch at mid-rail stays under 0.1% (tb/cp.sp).
* Miller compensation across the replica (the second stage): Cc 1 pF MIM from vp to vrep
* through Rz 10 kOhm (res_high_po_0p35, 8.5 um), about 1/gm of the replica source.
xrtn  rtn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xrn1  rna vctrl rtn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xrn2  rnb vrep  rtn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xrla  rna rna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xrlb  rnb rnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xrma  rnc rna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xrmb  vp  rnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xrmc  rnc rnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xrmd  vp  rnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xrtp  rtp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xrp1  rpa vrep  rtp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xrp2  vp  vctrl rtp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xrm1  rpa rpa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xrm2  vp  rpa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xrz   vrep rz vss sky130_fd_pr__res_high_po_0p35 l=8.5 mult=1 m=1
xcc   rz vp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
Cw_rtn rtn vss 1f $ wire estimate
Cw_rtp rtp vss 1f $ wire estimate
Cw_rna rna vss 1f $ wire estimate
Cw_rnb rnb vss 1f $ wire estimate
Cw_rnc rnc vss 2f $ wire estimate
Cw_rpa rpa vss 1f $ wire estimate
Cw_rz rz vss 1f $ wire estimate

* buff: amplifier holding vx at vctrl, two stages.
* Stage 1 is repl's input stage again ((+) vx, (-) vctrl, output bo): an NMOS pair in a
* symmetrical OTA and a PMOS pair with a mirror load, tails 5 uA each. A single-stage follower
* failed at the top of the compliance: its output is its own input there, and the NMOS pair's
* drains (vdd less a PMOS diode, ~0.65 V) left it no headroom, so vx sat 40 mV under vctrl.
* Stage 2: PMOS common source (W 8 L 0.5, sources the sinks' current during an UP-only pulse)
* with a 15 uA sink (W 3 L 1 from vbn); vx swings from ~0.2 V to ~1.65 V.
* Miller compensation Cc 0.5 pF (MIM 15.5 um square) through Rz ~5 kOhm (res_high_po_0p35, 4 um,
* about 1/gm of the output PMOS); 1 pF MIM on vx carries a short UP-only or DN-only pulse:
* 155 uA for 100 ps moves it 15 mV.
xbtn btn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbn1 bna vctrl btn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xbn2 bnb vx btn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xbla bna bna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xblb bnb bnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbma bnc bna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbmb bo bnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbmc bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbmd bo bnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbtp btp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbp1 bpa vx btp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xbp2 bo vctrl btp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xbm1 bpa bpa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbm2 bo bpa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbo vx bo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1
xbos vx vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad='3*0.29' as='3*0.29' pd='2*(3+0.29)' ps='2*(3+0.29)' nf=1 mult=1 m=1
xbz   vx bz vss sky130_fd_pr__res_high_po_0p35 l=4 mult=1 m=1
xbcc  bz bo sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1 m=1
xcx   vss vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
Cw_btn btn vss 1f $ wire estimate
Cw_btp btp vss 1f $ wire estimate
Cw_bna bna vss 1f $ wire estimate
Cw_bnb bnb vss 1f $ wire estimate
Cw_bnc bnc vss 2f $ wire estimate
Cw_bpa bpa vss 1f $ wire estimate
Cw_bo bo vss 2f $ wire estimate
Cw_bz bz vss 1f $ wire estimate
Cw_vx vx vss 15f $ wire estimate: idle line
Cw_vctrl_i vctrl vss 10f $ wire estimate: output strap
.ends cp
