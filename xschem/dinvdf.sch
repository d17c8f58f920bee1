v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dinvdf: delay inverter whose output falls late and rises at once, for the reference's delay} -200 -360 0 0 0.3 0.3 {}
T {on the quiet rail.} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
T {P 1.0/0.15: refm falls within 0.16 ns of refd at every corner end (at 0.8 um it never fell at ss, -40 C)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=0.5 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2t lab=y}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=a}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vss}
T {N 0.5/0.8: long, so the edge it delays comes after refd's} 340 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=y}
