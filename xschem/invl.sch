v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {invl: lvt inverter on the vreg domain (vp = vreg, about 0.5-1.3 V).} -200 -200 0 0 0.3 0.3 {}
T {P 2.5/0.35 lvt: 0.35 um is the shortest pfet_01v8_lvt; P/N 1.7 gave the least rise + fall delay in the ring (P/N 4 and 2.5 were slower).} 60 -40 0 0 0.2 0.2 {}
T {N 1.5/0.15 lvt: minimum length for speed; fb falls into about 30 fF. Used as the ring inversion (inv, two in parallel), Tb, and the selects.} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=y}
