v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_hld: the harmonic lock detector's Detect, on vp = vdd. A TSPC first stage holds x = not(win) while ck is} -200 -320 0 0 0.3 0.3 {}
T {low; on the rising edge of ck, x high (window shut) pulls detb low: Detect is set. Nothing but clrb (active} -200 -290 0 0 0.3 0.3 {}
T {low) clears it, so the edge that the following window compares cannot. A weak keeper holds detb for} -200 -260 0 0 0.3 0.3 {}
T {as long as it must (a whole reference period and more).} -200 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=win}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
T {MP1 1.0/0.15: stage 1: x = not win while ck is low} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=ck}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vp}
T {MP2 1.0/0.15: off while ck is high: x cannot rise after the edge} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=win}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {MN3 0.5/0.15: win high (window open) pulls x low: no set} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=detb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=ck}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {MN4 1.0/0.15: set on the edge of ck when x is high; beats the keeper} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {MN5 1.0/0.15: series with MN4} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=vp}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=detb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=clrb}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vp}
T {MP6 2.0/0.15: clear: the pulse on the window's shutting; four units against the keeper and the load} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPO W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=vp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 lab=det}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=detb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vp}
T {MPO 1.0/0.15: det = not detb, drives the steering and the keeper} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNO W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=det}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=detb}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {MNO 0.5/0.15: unit NMOS} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MKP W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=vp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l34 lab=detb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=det}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vp}
T {MKP 0.42/1.0: weak keeper: holds detb high (Detect clear)} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MKN W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=detb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 lab=det}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
T {MKN 0.42/1.0: weak keeper: holds detb low (Detect set); L 1.0 so MP6 overpowers it at once} 460 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=win}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=ck}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=clrb}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=det}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=detb}
