v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffs: static positive-edge D flip-flop of six NANDs (three SR latches), for flops whose clock may stop} -200 -300 0 0 0.3 0.3 {}
T {for tens of ns (divn window flop clocked by e1v, N register clocked by win). q rises two gates after clk.} -200 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMAP0t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMAP0g lab=s2}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMAP0s lab=t1}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMAP0b lab=vp}
T {A = !(t4 s2): P 0.5, N 0.84 two deep; inner latch nodes drive two gates} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MAP1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMAP1t lab=vp}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMAP1g lab=t4}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMAP1s lab=t1}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMAP1b lab=vp}
T {P 0.50/0.15} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MAN0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMAN0t lab=t1}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMAN0g lab=s2}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMAN0s lab=ma_n0}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMAN0b lab=vss}
T {N 0.84/0.15} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MAN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lMAN1t lab=ma_n0}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMAN1g lab=t4}
C {devices/lab_pin.sym} 920 30 0 0 {name=lMAN1s lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=lMAN1b lab=vss}
T {N 0.84/0.15} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBP0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lMBP0t lab=vp}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMBP0g lab=t1}
C {devices/lab_pin.sym} 20 330 0 0 {name=lMBP0s lab=s2}
C {devices/lab_pin.sym} 20 300 0 0 {name=lMBP0b lab=vp}
T {B = !(t1 clk): the set side, falls on the clock edge} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MBP1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lMBP1t lab=vp}
C {devices/lab_pin.sym} 280 300 0 0 {name=lMBP1g lab=clk}
C {devices/lab_pin.sym} 320 330 0 0 {name=lMBP1s lab=s2}
C {devices/lab_pin.sym} 320 300 0 0 {name=lMBP1b lab=vp}
T {P 0.50/0.15} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MBN0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=lMBN0t lab=s2}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMBN0g lab=t1}
C {devices/lab_pin.sym} 620 330 0 0 {name=lMBN0s lab=mb_n0}
C {devices/lab_pin.sym} 620 300 0 0 {name=lMBN0b lab=vss}
T {N 0.84/0.15} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=lMBN1t lab=mb_n0}
C {devices/lab_pin.sym} 880 300 0 0 {name=lMBN1g lab=clk}
C {devices/lab_pin.sym} 920 330 0 0 {name=lMBN1s lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=lMBN1b lab=vss}
T {N 0.84/0.15} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MCP0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=lMCP0t lab=vp}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMCP0g lab=s2}
C {devices/lab_pin.sym} 20 630 0 0 {name=lMCP0s lab=t3}
C {devices/lab_pin.sym} 20 600 0 0 {name=lMCP0b lab=vp}
T {C = !(s2 clk t4): N 1.0 three deep, the reset side} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MCP1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=lMCP1t lab=vp}
C {devices/lab_pin.sym} 280 600 0 0 {name=lMCP1g lab=clk}
C {devices/lab_pin.sym} 320 630 0 0 {name=lMCP1s lab=t3}
C {devices/lab_pin.sym} 320 600 0 0 {name=lMCP1b lab=vp}
T {P 0.50/0.15} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MCP2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=lMCP2t lab=vp}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMCP2g lab=t4}
C {devices/lab_pin.sym} 620 630 0 0 {name=lMCP2s lab=t3}
C {devices/lab_pin.sym} 620 600 0 0 {name=lMCP2b lab=vp}
T {P 0.50/0.15} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MCN0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=lMCN0t lab=t3}
C {devices/lab_pin.sym} 880 600 0 0 {name=lMCN0g lab=s2}
C {devices/lab_pin.sym} 920 630 0 0 {name=lMCN0s lab=mc_n0}
C {devices/lab_pin.sym} 920 600 0 0 {name=lMCN0b lab=vss}
T {N 1.00/0.15} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MCN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=lMCN1t lab=mc_n0}
C {devices/lab_pin.sym} -20 900 0 0 {name=lMCN1g lab=clk}
C {devices/lab_pin.sym} 20 930 0 0 {name=lMCN1s lab=mc_n1}
C {devices/lab_pin.sym} 20 900 0 0 {name=lMCN1b lab=vss}
T {N 1.00/0.15} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MCN2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 0 {name=lMCN2t lab=mc_n1}
C {devices/lab_pin.sym} 280 900 0 0 {name=lMCN2g lab=t4}
C {devices/lab_pin.sym} 320 930 0 0 {name=lMCN2s lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=lMCN2b lab=vss}
T {N 1.00/0.15} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MDP0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 0 {name=lMDP0t lab=vp}
C {devices/lab_pin.sym} 580 900 0 0 {name=lMDP0g lab=t3}
C {devices/lab_pin.sym} 620 930 0 0 {name=lMDP0s lab=t4}
C {devices/lab_pin.sym} 620 900 0 0 {name=lMDP0b lab=vp}
T {D = !(d t3): follows d while clk is low} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MDP1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 870 0 0 {name=lMDP1t lab=vp}
C {devices/lab_pin.sym} 880 900 0 0 {name=lMDP1g lab=d}
C {devices/lab_pin.sym} 920 930 0 0 {name=lMDP1s lab=t4}
C {devices/lab_pin.sym} 920 900 0 0 {name=lMDP1b lab=vp}
T {P 0.50/0.15} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MDN0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=lMDN0t lab=t4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lMDN0g lab=t3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=lMDN0s lab=md_n0}
C {devices/lab_pin.sym} 20 1200 0 0 {name=lMDN0b lab=vss}
T {N 0.84/0.15} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MDN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=lMDN1t lab=md_n0}
C {devices/lab_pin.sym} 280 1200 0 0 {name=lMDN1g lab=d}
C {devices/lab_pin.sym} 320 1230 0 0 {name=lMDN1s lab=vss}
C {devices/lab_pin.sym} 320 1200 0 0 {name=lMDN1b lab=vss}
T {N 0.84/0.15} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MEP0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 0 {name=lMEP0t lab=vp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=lMEP0g lab=s2}
C {devices/lab_pin.sym} 620 1230 0 0 {name=lMEP0s lab=q}
C {devices/lab_pin.sym} 620 1200 0 0 {name=lMEP0b lab=vp}
T {q = !(s2 qb): output latch, P 1.0 N 1.0 for the load} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MEP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=lMEP1t lab=vp}
C {devices/lab_pin.sym} 880 1200 0 0 {name=lMEP1g lab=qb}
C {devices/lab_pin.sym} 920 1230 0 0 {name=lMEP1s lab=q}
C {devices/lab_pin.sym} 920 1200 0 0 {name=lMEP1b lab=vp}
T {P 1.00/0.15} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MEN0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=lMEN0t lab=q}
C {devices/lab_pin.sym} -20 1500 0 0 {name=lMEN0g lab=s2}
C {devices/lab_pin.sym} 20 1530 0 0 {name=lMEN0s lab=me_n0}
C {devices/lab_pin.sym} 20 1500 0 0 {name=lMEN0b lab=vss}
T {N 1.00/0.15} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MEN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1470 0 0 {name=lMEN1t lab=me_n0}
C {devices/lab_pin.sym} 280 1500 0 0 {name=lMEN1g lab=qb}
C {devices/lab_pin.sym} 320 1530 0 0 {name=lMEN1s lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=lMEN1b lab=vss}
T {N 1.00/0.15} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MFP0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1470 0 0 {name=lMFP0t lab=vp}
C {devices/lab_pin.sym} 580 1500 0 0 {name=lMFP0g lab=t3}
C {devices/lab_pin.sym} 620 1530 0 0 {name=lMFP0s lab=qb}
C {devices/lab_pin.sym} 620 1500 0 0 {name=lMFP0b lab=vp}
T {qb = !(t3 q)} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MFP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1470 0 0 {name=lMFP1t lab=vp}
C {devices/lab_pin.sym} 880 1500 0 0 {name=lMFP1g lab=q}
C {devices/lab_pin.sym} 920 1530 0 0 {name=lMFP1s lab=qb}
C {devices/lab_pin.sym} 920 1500 0 0 {name=lMFP1b lab=vp}
T {P 1.00/0.15} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MFN0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=lMFN0t lab=qb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lMFN0g lab=t3}
C {devices/lab_pin.sym} 20 1830 0 0 {name=lMFN0s lab=mf_n0}
C {devices/lab_pin.sym} 20 1800 0 0 {name=lMFN0b lab=vss}
T {N 1.00/0.15} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MFN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1770 0 0 {name=lMFN1t lab=mf_n0}
C {devices/lab_pin.sym} 280 1800 0 0 {name=lMFN1g lab=q}
C {devices/lab_pin.sym} 320 1830 0 0 {name=lMFN1s lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=lMFN1b lab=vss}
T {N 1.00/0.15} 340 1740 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -20 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=qb}
