* Reference buffer

* Each output comes from its own second-stage inverter, so the logic's load on ref_clk does not move
* refd's edge, which times divn's entry guard. The ring's and the detector's reference (refm) does
* not pass here: the analog top takes it from ref_in through its own delay on a quiet rail.
* ref_in arrives from the pad through about 50 ohm with a few hundred ps edges: the first stage is
* small, to keep the crowbar current of those slow edges low, and its output edge is fast again.
.subckt refbuf vdd vss ref_in ref_clk refd
* first stage: P 2.0 / N 1.0 puts the threshold near vdd/2 (duty kept); drives the two second stages (about 12 fF)
XM1 refb ref_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad='2.0*0.29' as='2.0*0.29' pd='2*(2.0+0.29)' ps='2*(2.0+0.29)' nrd='0.29/2.0' nrs='0.29/2.0' sa=0 sb=0 sd=0 mult=1 m=1
XM2 refb ref_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29' pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 mult=1 m=1
* refd: P 2.0 / N 1.0 into divn's guard gates and their wire
XM3 refd refb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad='2.0*0.29' as='2.0*0.29' pd='2*(2.0+0.29)' ps='2*(2.0+0.29)' nrd='0.29/2.0' nrs='0.29/2.0' sa=0 sb=0 sd=0 mult=1 m=1
XM4 refd refb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29' pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 mult=1 m=1
* ref_clk: P 4.0 / N 2.0 into the logic's clock tree input and its longer wire (about 50 fF)
XM5 ref_clk refb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 ad='4.0*0.29' as='4.0*0.29' pd='2*(4.0+0.29)' ps='2*(4.0+0.29)' nrd='0.29/4.0' nrs='0.29/4.0' sa=0 sb=0 sd=0 mult=1 m=1
XM6 ref_clk refb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='2.0*0.29' as='2.0*0.29' pd='2*(2.0+0.29)' ps='2*(2.0+0.29)' nrd='0.29/2.0' nrs='0.29/2.0' sa=0 sb=0 sd=0 mult=1 m=1
Cw_refb refb vss 2f $ wire estimate
.ends refbuf
