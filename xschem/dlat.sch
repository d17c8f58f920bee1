v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dlat: static D latch, transparent while en is high; q is the held node (keeper-driven, for static gate loads only), qb = !q is driven.} -200 -300 0 0 0.3 0.3 {}
T {For a code that changes rarely (divn N register), not for clocked data.} -200 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vss}
T {N 0.5/0.15: pass gate, on while en is high (transparent)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2t lab=d}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=enb}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=q}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vp}
T {P 0.5/0.15: pass gate, full swing for a static code} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3t lab=vp}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=q}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=qb}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=vp}
T {P 1.0/0.15: output inverter qb = !q} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4t lab=qb}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=q}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=vss}
T {N 0.5/0.15} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lM5t lab=vp}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM5g lab=qb}
C {devices/lab_pin.sym} 20 330 0 0 {name=lM5s lab=q}
C {devices/lab_pin.sym} 20 300 0 0 {name=lM5b lab=vp}
T {P 0.42/1.0: weak keeper, the driver of d overrides it through the pass gate} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lM6t lab=q}
C {devices/lab_pin.sym} 280 300 0 0 {name=lM6g lab=qb}
C {devices/lab_pin.sym} 320 330 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=lM6b lab=vss}
T {N 0.42/1.0: weak keeper} 340 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=enb}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=qb}
