v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_rst: y = not((a or b) and c and d), on vp = vdd. The detector's reset in one gate: a and b are the} -200 -290 0 0 0.3 0.3 {}
T {two flops' active-low states, c the window as the flops see it, d the enable; y rises when both flops} -200 -260 0 0 0.3 0.3 {}
T {are set, the window shuts or en is low (en low so holds both flops clear: up = dn = 0).} -200 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=np}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
T {MPA 3.0/0.15: a and b in series: y rises when both fall; 3 um each for the reset's rise} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=np}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=y}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vp}
T {MPB 3.0/0.15: series with MPA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=c}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vp}
T {MPC 1.0/0.15: window shut holds y high} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vp}
T {MPD 1.0/0.15: en low holds y high} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {MNA 1.5/0.15: a or b, with c and d high, pulls y low: three high, so three units} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {MNB 1.5/0.15: parallel with MNA} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNC W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=c}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {MNC 1.5/0.15: series} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MND W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=d}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {MND 1.5/0.15: series} 1260 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=c}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=d}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=y}
