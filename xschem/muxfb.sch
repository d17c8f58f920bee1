v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {muxfb: fb's first gate in mux_in, lvt on vreg: y = !(fb & (en_fb | a & en_ref)). fb is the NMOS next} -200 -390 0 0 0.3 0.3 {}
T {to y (the signal pin). a & en_ref lets fb hold A high once the injected edge has raised it, in the} -200 -360 0 0 0.3 0.3 {}
T {same gate: fb takes A over one gate after A rises, before mux_hb lets the reference go.} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=fb}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
T {P 3/0.35 and N 2/0.15 lvt on fb and en_fb, as nand2l: the ring's edges alike} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2t lab=vp}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=en_fb}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=p1}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vp}
T {the enables' PMOS only hold y high while parked: small} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3t lab=p1}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=y}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=0.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4t lab=p1}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=en_ref}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=y}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lM5t lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lM5g lab=fb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lM5s lab=n1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lM5b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=lM6t lab=n1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lM6g lab=en_fb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=lM6b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lM7t lab=n1}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM7g lab=a}
C {devices/lab_pin.sym} 20 330 0 0 {name=lM7s lab=n2}
C {devices/lab_pin.sym} 20 300 0 0 {name=lM7b lab=vss}
T {a and en_ref: 1.5 um, a light load on A} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lM8t lab=n2}
C {devices/lab_pin.sym} 280 300 0 0 {name=lM8g lab=en_ref}
C {devices/lab_pin.sym} 320 330 0 0 {name=lM8s lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=lM8b lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=en_fb}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=a}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=en_ref}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=y}
