* Output buffer with duty correction
.subckt obuf vdd vss osc clk_out

* skew stage, osc to a: ve moves strength from a's pull-up to its pull-down, and so a's falling
* edge against its rising one. The small always-on pair keeps a switching at either end of ve.
XMPS ps ve vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad='2.6*0.29' as='2.6*0.29' pd='2*(2.6+0.29)' ps='2*(2.6+0.29)' nrd='0.29/2.6' nrs='0.29/2.6' sa=0 sb=0 sd=0 m=1
XMPA a osc ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad='2.6*0.29' as='2.6*0.29' pd='2*(2.6+0.29)' ps='2*(2.6+0.29)' nrd='0.29/2.6' nrs='0.29/2.6' sa=0 sb=0 sd=0 m=1
XMNA a osc ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29' pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 m=1
XMNS ns ve vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29' pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 m=1
XMPM a osc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 m=1
XMNM a osc vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 m=1

* 20 fF on a (with the driver's gate) slows its edges: the skew spans about 39-74% at ss and
* 47-63% at ff over ve 0.3-1.5 V
XCA2 a vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6

* driver into the line driver's input (about 12 fF of gate and 30 fF of wire)
XM3 clk_out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.9 nf=1 ad='3.9*0.29' as='3.9*0.29' pd='2*(3.9+0.29)' ps='2*(3.9+0.29)' nrd='0.29/3.9' nrs='0.29/3.9' sa=0 sb=0 sd=0 m=1
XM4 clk_out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 m=1

* duty sense: clk_out averaged by 100 kOhm and 50 fF (5 ns), against vdd/2 from two matched
* 200 kOhm arms with the same capacitor
XRA clk_out avg vss sky130_fd_pr__res_xhigh_po_0p35 L=17.5
XCAV avg vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XRH vdd half vss sky130_fd_pr__res_xhigh_po_0p69 L=70
XRL half vss vss sky130_fd_pr__res_xhigh_po_0p69 L=70
XCH half vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* error integrator: NMOS pair, about 10 uA from a resistor tail, PMOS mirror. ve falls while the
* duty is above 50%. L 1 um for offset and gain: 3 mV of offset is 0.2% of duty.
* The skew stage is steep (up to 0.65 of duty a volt at ss), and a plain integrator rang for
* 100 ns against the 5 ns sense pole: 0.5 pF behind 44 kOhm adds a zero, and 50 fF on ve
* filters the 500 MHz ripple that the zero lets through. A 2-point duty step settles in 36-50 ns;
* a start from a rail, as after a park, takes 115-160 ns at 500 MHz (tb/obuf_start.sp).
XN1 d1 half tail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 m=1
XN2 ve avg tail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 m=1
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 m=1
XP2 ve d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 m=1
XRT tail vss vss sky130_fd_pr__res_xhigh_po_0p35 L=4.4
XRZ ve vez vss sky130_fd_pr__res_xhigh_po_0p35 L=7.7
XCI vez vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCF ve vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* wire estimates
Cw_a    a    vss 2f
Cw_ps   ps   vss 1f
Cw_ns   ns   vss 1f
Cw_avg  avg  vss 1f
Cw_half half vss 1f
Cw_tail tail vss 1f
Cw_d1   d1   vss 1f
Cw_ve   ve   vss 2f
Cw_vez  vez  vss 1f
.ends obuf
