v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {daoi222: vdd-domain AND-OR-invert y = !(a1 a2 + b1 b2 + c1 c2), standard-Vt.} -200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=a1}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
T {P 3.0/0.15: y = !(a1 a2 + b1 b2 + c1 c2); three PMOS deep, three times dinv} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2t lab=n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=a2}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=y}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vp}
T {P 3.0/0.15} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3t lab=n4}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=b1}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=n1}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=vp}
T {P 3.0/0.15} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4t lab=n4}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=b2}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=n1}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=vp}
T {P 3.0/0.15} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lM5t lab=vp}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM5g lab=c1}
C {devices/lab_pin.sym} 20 330 0 0 {name=lM5s lab=n4}
C {devices/lab_pin.sym} 20 300 0 0 {name=lM5b lab=vp}
T {P 3.0/0.15} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M6 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lM6t lab=vp}
C {devices/lab_pin.sym} 280 300 0 0 {name=lM6g lab=c2}
C {devices/lab_pin.sym} 320 330 0 0 {name=lM6s lab=n4}
C {devices/lab_pin.sym} 320 300 0 0 {name=lM6b lab=vp}
T {P 3.0/0.15} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=lM7t lab=y}
C {devices/lab_pin.sym} 580 300 0 0 {name=lM7g lab=a1}
C {devices/lab_pin.sym} 620 330 0 0 {name=lM7s lab=n2}
C {devices/lab_pin.sym} 620 300 0 0 {name=lM7b lab=vss}
T {N 1.0/0.15: two NMOS deep, twice dinv} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=lM8t lab=n2}
C {devices/lab_pin.sym} 880 300 0 0 {name=lM8g lab=a2}
C {devices/lab_pin.sym} 920 330 0 0 {name=lM8s lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=lM8b lab=vss}
T {N 1.0/0.15} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=lM9t lab=y}
C {devices/lab_pin.sym} -20 600 0 0 {name=lM9g lab=b1}
C {devices/lab_pin.sym} 20 630 0 0 {name=lM9s lab=n3}
C {devices/lab_pin.sym} 20 600 0 0 {name=lM9b lab=vss}
T {N 1.0/0.15} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=lM10t lab=n3}
C {devices/lab_pin.sym} 280 600 0 0 {name=lM10g lab=b2}
C {devices/lab_pin.sym} 320 630 0 0 {name=lM10s lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=lM10b lab=vss}
T {N 1.0/0.15} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=lM11t lab=y}
C {devices/lab_pin.sym} 580 600 0 0 {name=lM11g lab=c1}
C {devices/lab_pin.sym} 620 630 0 0 {name=lM11s lab=n5}
C {devices/lab_pin.sym} 620 600 0 0 {name=lM11b lab=vss}
T {N 1.0/0.15} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M12 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=lM12t lab=n5}
C {devices/lab_pin.sym} 880 600 0 0 {name=lM12g lab=c2}
C {devices/lab_pin.sym} 920 630 0 0 {name=lM12s lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=lM12b lab=vss}
T {N 1.0/0.15} 940 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a1}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=a2}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=c1}
C {devices/ipin.sym} -400 40 0 0 {name=p8 lab=c2}
C {devices/opin.sym} -400 60 0 0 {name=p9 lab=y}
