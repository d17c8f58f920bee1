v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2ls: lvt NAND2 on vreg with both inputs alike, mux_in's output gate and its replica. The pull-down} -200 -390 0 0 0.3 0.3 {}
T {is two stacks of half width with the inputs swapped, so y rises alike from either input: in nand2l} -200 -360 0 0 0.3 0.3 {}
T {the bottom input's fall leaves y to charge the stack's middle node too (the injected edge rose in 199 ps, not 171, at tt).} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
T {P 3/0.35 lvt each, as nand2l} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2t lab=vp}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=b}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=y}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3t lab=y}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=n1}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=vss}
T {N 1/0.15 lvt, two stacks with a and b swapped: nand2l's 2 um stack in two halves} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4t lab=n1}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=b}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lM5t lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lM5g lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lM5s lab=n2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lM5b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=lM6t lab=n2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lM6g lab=a}
C {devices/lab_pin.sym} 1520 30 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=lM6b lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=b}
C {devices/opin.sym} -400 -20 0 0 {name=p5 lab=y}
