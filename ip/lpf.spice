* Loop filter with preset select

* vdd feeds the decode and the n-wells of the switches' PMOS: a well tied to vctrl or to a preset
* would forward-bias a junction whenever the other node is higher.
.subckt lpf vctrl vss preset0 preset1 pre_lo pre_v pre_hi vdd

* loop capacitor, 4 x (27.2 um)^2 cap_mim_m3_1 = 6.0 pF, bottom plate on vss
xcl vss vctrl sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 mf=4 m=4

* select decode: preset1 preset0 = 00 released, 01 pre_lo, 10 pre_v, 11 pre_hi
xi0p p0b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xi0n p0b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=1 m=1
xi1p p1b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xi1n p1b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nf=1 mult=1 m=1

* pre_lo select: slob = nand(preset0, p1b), slo = not slob
xalp1 slob preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xalp2 slob p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xaln1 slob preset0 nlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xaln2 nlo p1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xblp slo slob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbln slo slob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1

* pre_v select: svb = nand(p0b, preset1), sv = not svb
xavp1 svb p0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xavp2 svb preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xavn1 svb p0b nv vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xavn2 nv preset1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbvp sv svb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbvn sv svb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1

* pre_hi select: shib = nand(preset0, preset1), shi = not shib
xahp1 shib preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xahp2 shib preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xahn1 shib preset0 nhi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xahn2 nhi preset1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbhp shi shib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xbhn shi shib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1

* transmission gates, PMOS 32 and NMOS 16 at L 0.15: the presets sit near 0.9-1.3 V, where both
* halves are near threshold, so the gates are wide; the presets' own buffers set the rest of
* the settling
xtlp vctrl slob pre_lo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad='32*0.29' as='32*0.29' pd='2*(32+0.29)' ps='2*(32+0.29)' nf=1 mult=1 m=1
xtln vctrl slo pre_lo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad='16*0.29' as='16*0.29' pd='2*(16+0.29)' ps='2*(16+0.29)' nf=1 mult=1 m=1
xtvp vctrl svb pre_v vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad='32*0.29' as='32*0.29' pd='2*(32+0.29)' ps='2*(32+0.29)' nf=1 mult=1 m=1
xtvn vctrl sv pre_v vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad='16*0.29' as='16*0.29' pd='2*(16+0.29)' ps='2*(16+0.29)' nf=1 mult=1 m=1
xthp vctrl shib pre_hi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad='32*0.29' as='32*0.29' pd='2*(32+0.29)' ps='2*(32+0.29)' nf=1 mult=1 m=1
xthn vctrl shi pre_hi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad='16*0.29' as='16*0.29' pd='2*(16+0.29)' ps='2*(16+0.29)' nf=1 mult=1 m=1

* wire estimates
Cw_p0b p0b vss 1f $ wire estimate
Cw_p1b p1b vss 1f $ wire estimate
Cw_nlo nlo vss 0.5f $ wire estimate
Cw_nv nv vss 0.5f $ wire estimate
Cw_nhi nhi vss 0.5f $ wire estimate
Cw_slob slob vss 2f $ wire estimate
Cw_svb svb vss 2f $ wire estimate
Cw_shib shib vss 2f $ wire estimate
Cw_slo slo vss 2f $ wire estimate
Cw_sv sv vss 2f $ wire estimate
Cw_shi shi vss 2f $ wire estimate
Cw_vctrl vctrl vss 5f $ wire estimate: capacitor, three switches, follower gate
.ends lpf
