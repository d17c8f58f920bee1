* Reference delay on a quiet rail
.subckt refdly vdd vss vbn ref_in refm

* delay cells, ref_in to refm, on vrq alone
* The first cell's pull-up is short: refm must be low at the mux before divn's guard ends, and a
* long-channel pull-up on vrq took over 5 ns at ss, -40 C, 1.71 V. Its long pull-down keeps refm's
* rise after refd's.
Xrm0 vrq vss ref_in refmb dinvdf
Xrm1 vrq vss refmb refm dinv2

* quiet rail
* Keep the reference edge off vdd: on vdd its delay moved 0.23 ps per mV. A native follower takes
* vrq from vdd low-passed at 270 kHz, and it rejects 5 MHz on vdd by 22-26 dB, limited by its own
* drain conductance.
XRrq vdd rqg vss sky130_fd_pr__res_high_po_0p35 L=430    $ 400 kOhm
XCrqg rqg vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27       $ 1.5 pF: the 270 kHz pole with XRrq
* 4.2/0.8: wide, so the cells' few uA pass in weak inversion and vrq sits high (0.42 um sat 0.2-0.3 V lower)
XMrq vdd rqg vrq vss sky130_fd_pr__nfet_03v3_nvt W=4.2 L=0.8 nf=1 ad='4.2*0.29' as='4.2*0.29' pd='2*(4.2+0.29)' ps='2*(4.2+0.29)' nrd='0.29/4.2' nrs='0.29/4.2' sa=0 sb=0 sd=0 mult=1 m=1
* sink of under 1 uA from vbn: in weak inversion the follower rejects its drain best; off with en
XMrs vrq vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad='0.5*0.29' as='0.5*0.29' pd='2*(0.5+0.29)' ps='2*(0.5+0.29)' nrd='0.29/0.5' nrs='0.29/0.5' sa=0 sb=0 sd=0 mult=1 m=1
XCrq vrq vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16        $ 0.5 pF for the delay cells' edge charge

Cw_refmb refmb vss 1f $ wire estimate
Cw_vrq vrq vss 2f     $ wire estimate: rail to the delay cells
Cw_rqg rqg vss 1f     $ wire estimate
.ends refdly
