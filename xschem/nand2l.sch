v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2l: lvt NAND2 on the vreg domain. Input a is the NMOS next to y (the faster pin): the signal pin;} -200 -260 0 0 0.3 0.3 {}
T {in mux_in's first level b is the enable. Used by mux_in, the pd replica and mux_tap's select decode.} -200 -230 0 0 0.3 0.3 {}
T {P 3/0.35 lvt each: shortest pfet_01v8_lvt; one PMOS pulls up alone (A rises into two stages: 3 beat 2). Both alike: both inputs of mux_in's output NAND carry edges.} 60 -40 0 0 0.2 0.2 {}
T {N 2/0.15 lvt each: two in series, about as strong as the one PMOS at the top of vreg (1.4/1 P and 1 N were 3-5% slower in the ring).} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=lM2t lab=vp}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM2g lab=b}
C {devices/lab_pin.sym} 220 30 0 0 {name=lM2s lab=y}
C {devices/lab_pin.sym} 220 0 0 0 {name=lM2b lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=lM3t lab=y}
C {devices/lab_pin.sym} 180 200 0 0 {name=lM3g lab=a}
C {devices/lab_pin.sym} 220 230 0 0 {name=lM3s lab=n1}
C {devices/lab_pin.sym} 220 200 0 0 {name=lM3b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 0 {name=lM4t lab=n1}
C {devices/lab_pin.sym} 180 400 0 0 {name=lM4g lab=b}
C {devices/lab_pin.sym} 220 430 0 0 {name=lM4s lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=lM4b lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=b}
C {devices/opin.sym} -200 -20 0 0 {name=p5 lab=y}
