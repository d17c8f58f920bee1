v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux_hb: the reference's hold in mux_in, on vreg. rh is a latch: it falls once A and fb are both high} -200 -420 0 0 0.3 0.3 {}
T {while en_ref is set (the injected edge is in and fb has risen, so fb's gate holds A), and holds while} -200 -390 0 0 0.3 0.3 {}
T {A is high or fb low, until en_ref falls: the reference, still high, cannot raise A again after fb's} -200 -360 0 0 0.3 0.3 {}
T {fall. A state with A low and fb high (a power-up state) clears it, so the reference can enter.} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMNAt lab=rh}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMNAg lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMNAs lab=n2}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMNAb lab=vss}
T {rh = !(en_ref & (a & (fb | h) | h & fbb)), en_ref at the foot} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNF W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMNFt lab=n2}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMNFg lab=fb}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMNFs lab=n1}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMNFb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNH1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMNH1t lab=n2}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMNH1g lab=h}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMNH1s lab=n1}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMNH1b lab=vss}
T {MNH1, MNH2, MNB: the hold, small} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNH2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lMNH2t lab=rh}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMNH2g lab=h}
C {devices/lab_pin.sym} 920 30 0 0 {name=lMNH2s lab=n3}
C {devices/lab_pin.sym} 920 0 0 0 {name=lMNH2b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lMNBt lab=n3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMNBg lab=fbb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lMNBs lab=n1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lMNBb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MNE W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=lMNEt lab=n1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lMNEg lab=en_ref}
C {devices/lab_pin.sym} 1520 30 0 0 {name=lMNEs lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=lMNEb lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPE W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lMPEt lab=vp}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMPEg lab=en_ref}
C {devices/lab_pin.sym} 20 330 0 0 {name=lMPEs lab=rh}
C {devices/lab_pin.sym} 20 300 0 0 {name=lMPEb lab=vp}
T {pull-ups small: rh rises only at the hand-back, far from any edge} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPA W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lMPAt lab=vp}
C {devices/lab_pin.sym} 280 300 0 0 {name=lMPAg lab=a}
C {devices/lab_pin.sym} 320 330 0 0 {name=lMPAs lab=p1}
C {devices/lab_pin.sym} 320 300 0 0 {name=lMPAb lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPF W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=lMPFt lab=vp}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMPFg lab=fb}
C {devices/lab_pin.sym} 620 330 0 0 {name=lMPFs lab=p2}
C {devices/lab_pin.sym} 620 300 0 0 {name=lMPFb lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MPH1 W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=lMPH1t lab=p2}
C {devices/lab_pin.sym} 880 300 0 0 {name=lMPH1g lab=h}
C {devices/lab_pin.sym} 920 330 0 0 {name=lMPH1s lab=p1}
C {devices/lab_pin.sym} 920 300 0 0 {name=lMPH1b lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPH2 W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=lMPH2t lab=p1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lMPH2g lab=h}
C {devices/lab_pin.sym} 1220 330 0 0 {name=lMPH2s lab=rh}
C {devices/lab_pin.sym} 1220 300 0 0 {name=lMPH2b lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MPB W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 0 {name=lMPBt lab=p1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=lMPBg lab=fbb}
C {devices/lab_pin.sym} 1520 330 0 0 {name=lMPBs lab=rh}
C {devices/lab_pin.sym} 1520 300 0 0 {name=lMPBb lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MHP W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=lMHPt lab=vp}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMHPg lab=rh}
C {devices/lab_pin.sym} 20 630 0 0 {name=lMHPs lab=h}
C {devices/lab_pin.sym} 20 600 0 0 {name=lMHPb lab=vp}
T {h and fbb: the hold path only, minimum} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=lMHNt lab=h}
C {devices/lab_pin.sym} 280 600 0 0 {name=lMHNg lab=rh}
C {devices/lab_pin.sym} 320 630 0 0 {name=lMHNs lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=lMHNb lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MBP W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=lMBPt lab=vp}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMBPg lab=fb}
C {devices/lab_pin.sym} 620 630 0 0 {name=lMBPs lab=fbb}
C {devices/lab_pin.sym} 620 600 0 0 {name=lMBPb lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=lMBNt lab=fbb}
C {devices/lab_pin.sym} 880 600 0 0 {name=lMBNg lab=fb}
C {devices/lab_pin.sym} 920 630 0 0 {name=lMBNs lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=lMBNb lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=en_ref}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=rh}
