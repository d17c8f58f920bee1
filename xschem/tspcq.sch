v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspcq: tspc with its stage-3 node qb as a port too, for a load that must not wait on the output inverter (divn's park).} -200 -300 0 0 0.3 0.3 {}
T {x and y are dynamic while clk is high, qb while clk is low: keep the clock running or the state reloaded (divn reloads it at each window).} -200 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=x1}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
T {P 1.0/0.15: stage 1 (clk low: x = !d), two PMOS in series} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2t lab=x1}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=clk}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=x}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vp}
T {P 1.0/0.15: stage 1 clock, off while clk high (x holds)} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3t lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=d}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=vss}
T {N 0.5/0.15: stage 1 pull-down, single device} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4t lab=vp}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=clk}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=yy}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=vp}
T {P 0.8/0.15: stage 2 precharge of y while clk low} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lM5t lab=yy}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM5g lab=x}
C {devices/lab_pin.sym} 20 330 0 0 {name=lM5s lab=n2}
C {devices/lab_pin.sym} 20 300 0 0 {name=lM5b lab=vss}
T {N 1.2/0.15: stage 2 evaluate; strong so y falls before stage 3 can glitch} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lM6t lab=n2}
C {devices/lab_pin.sym} 280 300 0 0 {name=lM6g lab=clk}
C {devices/lab_pin.sym} 320 330 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=lM6b lab=vss}
T {N 1.2/0.15: stage 2 clock foot} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M7 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=lM7t lab=vp}
C {devices/lab_pin.sym} 580 300 0 0 {name=lM7g lab=yy}
C {devices/lab_pin.sym} 620 330 0 0 {name=lM7s lab=qb}
C {devices/lab_pin.sym} 620 300 0 0 {name=lM7b lab=vp}
T {P 2.0/0.15: stage 3 pull-up (qb = !y), twice tspc's: qb also drives a dinv2} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=lM8t lab=qb}
C {devices/lab_pin.sym} 880 300 0 0 {name=lM8g lab=clk}
C {devices/lab_pin.sym} 920 330 0 0 {name=lM8s lab=n3}
C {devices/lab_pin.sym} 920 300 0 0 {name=lM8b lab=vss}
T {N 1.2/0.15: stage 3 clocked pull-down, twice tspc's with M7} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=lM9t lab=n3}
C {devices/lab_pin.sym} -20 600 0 0 {name=lM9g lab=yy}
C {devices/lab_pin.sym} 20 630 0 0 {name=lM9s lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=lM9b lab=vss}
T {N 1.2/0.15} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=lM10t lab=vp}
C {devices/lab_pin.sym} 280 600 0 0 {name=lM10g lab=qb}
C {devices/lab_pin.sym} 320 630 0 0 {name=lM10s lab=q}
C {devices/lab_pin.sym} 320 600 0 0 {name=lM10b lab=vp}
T {P 1.0/0.15: output inverter, isolates the dynamic qb from the load} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=lM11t lab=q}
C {devices/lab_pin.sym} 580 600 0 0 {name=lM11g lab=qb}
C {devices/lab_pin.sym} 620 630 0 0 {name=lM11s lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=lM11b lab=vss}
T {N 0.5/0.15} 640 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -20 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=qb}
