v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3l: lvt NAND3 on the vreg domain, the reference's first gate in mux_in and its replica in the pd.} -200 -360 0 0 0.3 0.3 {}
T {Input a is the NMOS next to y (the signal pin); b and c are enables.} -200 -330 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3t lab=vp}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=c}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=y}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4t lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=a}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=n1}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=vss}
T {N 4/0.15 lvt each: three in series, near nand2l's pull-down and A's rise} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lM5t lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lM5g lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lM5s lab=n2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lM5b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=lM6t lab=n2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lM6g lab=c}
C {devices/lab_pin.sym} 1520 30 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=lM6b lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=c}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=y}
