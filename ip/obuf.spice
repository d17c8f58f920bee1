* obuf: the forwarded clock from osc (the level-shifted tap, vdd domain) into the line driver's
* input, sky130_fd_sc_hd__clkbuf_16 (about 12 fF of gate) behind about 30 fF of wire: two tapered
* inverters, non-inverting. Taper about 3.5 then 4.5: osc sees about 3 fF, so the ls that also
* feeds divn keeps its edge. Each stage's P/N ratio sets equal rise and fall delays, so the pair
* keeps the duty cycle of osc; the two stages are of opposite sense, so what remains cancels.
.subckt obuf vdd vss osc clk_out
* stage 1: P 1.3 / N 0.5, about 3 fF on osc; drives stage 2 (about 9 fF)
XM1 ob osc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad='1.3*0.29' as='1.3*0.29' pd='2*(1.3+0.29)' ps='2*(1.3+0.29)' nrd='0.29/1.3' nrs='0.29/1.3' sa=0 sb=0 sd=0 mult=1 m=1
XM2 ob osc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nrd='0.29/0.5' nrs='0.29/0.5' sa=0 sb=0 sd=0 mult=1 m=1
* stage 2: P 3.9 / N 1.5 (three stage-1 sizes) into about 42 fF: 60 ps edges at the clkbuf_16 input
XM3 clk_out ob vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.9 nf=1 ad='3.9*0.29' as='3.9*0.29' pd='2*(3.9+0.29)' ps='2*(3.9+0.29)' nrd='0.29/3.9' nrs='0.29/3.9' sa=0 sb=0 sd=0 mult=1 m=1
XM4 clk_out ob vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 mult=1 m=1
Cw_ob ob vss 1f $ wire estimate
.ends obuf
