# detector_offset, attempt 4: lvt DN pair behind a cascode, matched sinks, push-pull idle buffer

The pump and the pdcp bench of this attempt are not in the tree: neither was run in the loop, window or model benches, and the bench's ring runs and end runs cost more than CI's time allows (6 CPU-min a sample, 8-14 a nominal run). The pump's netlist is listed at the end so that the attempt can be taken up again.

## What was changed

The pump (ip/cp.spice, doc/notes/cp_switch_node_mismatch.md): the DN steering pair and its replica
switch in nfet_01v8_lvt (one W 1 L 0.15 finger; the replica at W 0.42), lvt cascodes between the
sink arrays and the switch nodes, every current-setting NMOS a W 2 L 2 finger (diode 15 fingers, so
the unit stays as the icp table was designed on), and a push-pull output in the idle buffer that
sinks up to 14 x 15 uA. The detector is as in attempt 3.

The pdcp bench (tb/pdcp.sp) now finds the corner's 500 MHz vctrl by band-0 ring runs of the IP's
line on its own regulator copy (secant, within 2 ps of 2 ns), sweeps its windows in alternating
large and small errors of either sign, and in nominal runs adds code 31 at pre_lo and at vdd - 0.25
V; tb/pdcp.py prints the worst offset of the three.

## What was run

| run | bench | corner | samples | run folder |
|---|---|---|---|---|
| pump pulses, 1, 2 and 4 DN fingers | scratch copy of the cp bench's pulse runs | tt | nominal | build/h-pump/scr/{a,b,c}_tt.log |
| pump at the top of the span | scratch copy of the cp bench | ss, -40 C, 1.71 V | nominal | build/h-pump/scr/top_ssc2.log |
| offset at the lock point and ends | pdcp | tt | nominal | build/h-pump/pdcp4_tt (timed out in the code-31 runs) |
| offset at the lock point and ends | pdcp | ss, -40 C, 1.71 V | nominal | build/h-pump/pdcp5_ssc |
| offset at the lock point and ends | pdcp | ss process, 27 C, 1.71 V | nominal | build/h-pump/pdcp8_ss |
| offset at the lock point | pdcp | ss (125 C, 1.71 V) and ff (-40 C, 1.89 V) | nominal | build/h-pump/pdcp10_ss, pdcp11_ff (lock point read before the end runs finished) |
| offset at the lock point and ends | pdcp | ff process, 27 C, 1.89 V | nominal | build/h-pump/pdcp9_ff |
| offset at the lock point | pdcp | tt | 5 of 6 (the sixth stopped for time) | build/h-pump/pdcp6_tt_s6 |
| loop gain with the new pump | model_bw | tt, ss, ff | nominal | build/h-pump/bw1_{tt,ss,ff} |

The offsets below are the post script's functions applied to each run's points files; the split
takes the error at which up and dn leave the detector equally wide as the detector's part and the
rest as the pump's (schematic throughout).

## What it gave

| run | vctrl at 500 MHz | offset | detector part | pump part | dead zone | gain |
|---|---|---|---|---|---|---|
| tt nominal | 0.981 V | -2.5 ps | +1.1 ps | -4.2 ps | 0.0 ps | 49.3 uA |
| ss nominal (125 C, 1.71 V) | 1.099 V | -16.2 ps | -0.6 ps | -21.6 ps | 0.0 ps | 53.3 uA |
| ff nominal (-40 C, 1.89 V) | 0.882 V | +13.1 ps | +6.7 ps | +6.7 ps | 0.1 ps | 46.9 uA |
| ss process, 27 C, 1.71 V, nominal | 1.162 V | -7.2 ps | +1.4 ps | -9.6 ps | 1.9 ps | 40.6 uA |
| ff process, 27 C, 1.89 V, nominal | 0.810 V | +9.8 ps | +5.4 ps | +4.7 ps | 0.0 ps | 60.7 uA |
| ss, -40 C, 1.71 V nominal | 1.213 V | +8.2 ps | +3.5 ps | +5.8 ps | 3.1 ps | 30.5 uA |
| tt sample 1 | | +15.3 ps | +14.7 ps | +1.2 ps | 0.0 ps | 51.9 uA |
| tt sample 2 | | +22.8 ps | +20.7 ps | +2.2 ps | 0.0 ps | 44.6 uA |
| tt sample 3 | | -5.0 ps | -7.0 ps | +2.5 ps | 0.0 ps | 49.6 uA |
| tt sample 4 | | +4.0 ps | +1.4 ps | +3.0 ps | 0.8 ps | 42.0 uA |
| tt sample 5 | | +3.5 ps | +5.3 ps | -1.9 ps | 0.0 ps | 50.4 uA |

At the ss corner the pump's own part (-21.6 ps, 1.0 fC of net UP at equal widths) puts the nominal
offset outside 15 ps; the cp bench at ss gives the same sign from equal 100 ps pulses at code 9 and
1.15 V (+0.64 fC, build/h-pump/cp2_ss). The old pump at the old guessed vctrl gave +45.4 ps at ss,
-40 C, 1.71 V (detector +16, pump +29), and its mismatch samples at tt split into a pump part of
-57.1 to +29.5 ps. The pump's part in the samples is now -1.9 to +3.0 ps, and the detector's replica
paths carry the spread (-7.0 to +20.7 ps in five samples, two of them outside 15 ps); the bench's
two copies of the ring's mux add their own output NANDs' mismatch, which the IP does not have.

At code 31 the span's ends miss (doc/notes/pdcp-span-ends.md): at pre_lo the detector gives no dn
pulse at ss (27 C and -40 C), and at tt its pulses there shift the crossing to about +80 ps; at the
top (vdd - 0.25 V) the pump loses about half of a 200 ps UP pulse at ss, -40 C, 1.71 V (crossing
near +92 ps), and the ss run's top crossing lies near +16 ps.

model_bw held its rows with the new pump: bandwidth 0.0587, 0.0678 and 0.0606 at tt, ss and ff, g
0.128-0.306, 0.140-0.343 and 0.151-0.314.

## The pump of this attempt

```
* Replica-biased charge pump

.subckt cp vdd vss up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl

*---------------------------------------------------------------------------------------------
* unit current from the line's starve bias
* The unit is taken from vbn, the gate the line's starve devices share, so that the pump current
* follows the line's bias over corners and temperature; icp[4:0] scales it. vbn (bias unit W 2 L 1,
* 10 uA) feeds a PMOS diode whose mirror sets the local NMOS diode vnl of 15 fingers W 2 L 2,
* the finger of every current-setting NMOS below (about 0.6 uA a finger, 1 uA at the fastest
* bias). The sinks sit at a lower drain voltage under their cascodes than the diode and carry
* about 6% less than it, so 15 fingers rather than 16 keep the unit the logic's icp table was
* designed on (code 10: 47.3 uA at tt before, 44.2 uA with 16 fingers). The long finger keeps a
* replica sink of one finger within about 2% and the code-9 replica within about 1.2% of the main
* sinks. The sinks stay off the shared vbn line itself: only their drain kicks reach vnl, and a
* 0.8 pF MIM holds it.
xbv   vpl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1  $ 10 uA from vbn
xbd   vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1  $ PMOS diode
xbp   vnl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1  $ 10 uA into vnl
xbn   vnl vnl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=15 m=15  $ diode, 15 fingers
xcn   vnl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1  $ 0.8 pF
Cw_vpl vpl vss 2f $ wire estimate
Cw_vnl vnl vss 10f $ wire estimate: sink gate line

*---------------------------------------------------------------------------------------------
* current array. Bit k is one enable switch (gate icpk, high = on) whose drain ek feeds two
* sinks of the same finger (W 2 L 2 at vnl): the main sink, 8 x 2^k fingers (5 uA x 2^k), into
* sa, and the replica sink, 2^k fingers (one eighth), into sar. Sharing the switch means the
* replica sees the same source degeneration as the main sink and follows the code with no logic
* of its own. sa and sar sit under the cascodes (below), so the array's drain capacitance (about
* 0.2 pF) stays off the switch node. Enable W 2 L 0.15 a unit (m = 2^k): about 3 mV at 8 uA.
xe0   e0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1  $ bit 0 enable
xn0   sa vnl e0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=8 m=8  $ main sink 5 uA
xr0   sar vnl e0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1  $ replica sink 0.625 uA
Cw_e0 e0 vss 1.5f $ wire estimate
xe1   e1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=2 m=2  $ bit 1 enable
xn1   sa vnl e1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=16 m=16  $ main sink 10 uA
xr1   sar vnl e1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=2 m=2  $ replica sink 1.25 uA
Cw_e1 e1 vss 2f $ wire estimate
xe2   e2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=4 m=4  $ bit 2 enable
xn2   sa vnl e2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=32 m=32  $ main sink 20 uA
xr2   sar vnl e2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=4 m=4  $ replica sink 2.5 uA
Cw_e2 e2 vss 3f $ wire estimate
xe3   e3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=8 m=8  $ bit 3 enable
xn3   sa vnl e3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=64 m=64  $ main sink 40 uA
xr3   sar vnl e3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=8 m=8  $ replica sink 5 uA
Cw_e3 e3 vss 5f $ wire estimate
xe4   e4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=16 m=16  $ bit 4 enable
xn4   sa vnl e4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=128 m=128  $ main sink 80 uA
xr4   sar vnl e4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=16 m=16  $ replica sink 10 uA
Cw_e4 e4 vss 9f $ wire estimate
Cw_sn sn vss 4f $ wire estimate: cascode to the switch pair
Cw_snr snr vss 2f $ wire estimate

*---------------------------------------------------------------------------------------------
* sources: one PMOS source for all codes (W 4 L 1, 32 fingers: 4.8 uA a finger at code 31, 7.8 uA
* at the fastest bias, Vdsat ~0.25 V there) and its replica (4 fingers, one eighth), both at vp
* from the replica amplifier. Their Cgs (~0.8 pF) holds vp against the drains' kicks.
xps   sp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=32 m=32  $ main source, code x 5 uA
xpr   spr vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=4 m=4  $ replica source
Cw_sp sp vss 10f $ wire estimate
Cw_spr spr vss 2f $ wire estimate
Cw_vp vp vss 5f $ wire estimate

*---------------------------------------------------------------------------------------------
* steering: the source current goes to vctrl while UP is on (upc low) and to vx otherwise (upt
* low); the sink current likewise (dnt high to vctrl, dnc high from vx). One pair per polarity
* for all bits. The channel charge a switch moves at each edge grows with its width and does not
* scale with the code, so the pairs stay small. The PMOS pair is 24 fingers W 0.42 L 0.15: at
* the top of the compliance a narrower one pushes the source's drain sp out of saturation (8
* fingers: 11% UP/DN mismatch at 155 uA). The NMOS pair is lvt, one finger W 1 L 0.15: 0.5 V
* of overdrive at 250 uA, where a regular pair had 70 mV and turned its 30 mV of Vgs mismatch into
* charge on a large switch node at every switch-over. Under the cascode the switch node is small,
* and at the lock points the pair works in triode, so its mismatch moves little charge; its
* channel charge does not scale with the code (4 fingers: -1.6 fC, 2: -0.7, 1: -0.3 fC of net
* DN from equal 100 ps pulses, code 10, vdd/2, tt). The replica's switches are held on: the PMOS
* one is one eighth, so the replica sees the main pair's drop, and the NMOS one is at the kit's
* least width, since under the cascode the switch's drop no longer sets the sink current.
xpo   vctrl upc sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=24 m=24  $ UP to vctrl
xpi   vx upt sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=24 m=24  $ UP idle to vx
xno   vctrl dnt sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1  $ DN from vctrl
xni   vx dnc sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1  $ DN idle from vx
xpw   vrep vss spr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=3 m=3  $ replica, on
xnw   vrep vdd snr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nf=1 mult=1 m=1  $ replica, on
Cw_vrep vrep vss 3f $ wire estimate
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
* Stage 2 is push-pull: a PMOS common source (W 16 L 0.5) sources the sinks' current in UP-only
* time, and an NMOS sink (bn, below) takes the sources' current in DN-only time. A fixed 15 uA
* sink took 155 uA of DN-only current too slowly, and left vx 3 mV high 12 ns later.
* Miller compensation Cc 0.5 pF (MIM 15.5 um square) through Rz ~5 kOhm (res_high_po_0p35, 4 um,
* about 1/gm of the output PMOS); 1 pF MIM on vx carries a short UP-only or DN-only pulse:
* 250 uA for 100 ps moves it 25 mV.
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
xbo vx bo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=2 m=2  $ sources 250 uA with bo near 0.3 V
xbos vx bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=14 m=14  $ sink, 14 x the bn diode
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

*---------------------------------------------------------------------------------------------
* cascodes between the sink arrays and the switch nodes: lvt, 1 um fingers, 16 for the main
* array (0.13 V of overdrive at 250 uA) and 2 for the replica, so both arrays sit at the same
* voltage. vcn comes from 10 uA into an lvt diode W 0.5 L 1 (0.90 V at tt), which holds the main
* and replica arrays at 0.237 and 0.240 V at code 9 (tt), against 0.62 V on the sinks' diode.
xcm   sn vcn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=16 m=16  $ main cascode
xcr   snr vcn sar vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=2 m=2  $ replica cascode
xcp   vcn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1  $ 10 uA into vcn
xcd   vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=1 m=1  $ cascode bias diode
xcc2  vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1  $ 0.2 pF against the cascode's gate kicks
Cw_sa sa vss 20f $ wire estimate: main array drains
Cw_sar sar vss 3f $ wire estimate
Cw_vcn vcn vss 3f $ wire estimate

*---------------------------------------------------------------------------------------------
* push-pull sink of the idle buffer: 15 uA from vbp into bn, less a copy of the output PMOS's
* current at half its size (xbx into the mirror xba/xbb), feeds the diode xbd2, which xbos
* mirrors 14 times. The sink then falls as the source rises, rests near 26 uA each by the mirror
* ratios, and reaches 14 x 15 uA = 210 uA (315 uA at the fastest bias) with the source off.
xbi   bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=3 m=3  $ 15 uA into bn
xbx   bxa bo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad='8*0.29' as='8*0.29' pd='2*(8+0.29)' ps='2*(8+0.29)' nf=1 mult=1 m=1  $ half the output PMOS
xba   bxa bxa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbb   bn bxa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xbd2  bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1  $ sink diode
Cw_bxa bxa vss 1f $ wire estimate
Cw_bn bn vss 3f $ wire estimate
.ends cp
```
