v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stg: current-starved delay stage of the vcdl. Rise: lvt PMOS from vp (= vreg). Fall: lvt NMOS through a light starve} -200 -260 0 0 0.3 0.3 {}
T {from vbn: vreg sets the delay; the starve only caps the fall current near the top of the span.} -200 -230 0 0 0.3 0.3 {}
T {MP 2.5/0.35 lvt: 0.35 um is the shortest pfet_01v8_lvt; lvt keeps the ring alive down to the ls floor. A drives two stages: 2.5 beat 3 and 4.} 60 -40 0 0 0.2 0.2 {}
T {MN 1/0.15 lvt: minimum length, the line needs the speed (0.3 um cost 11% of fmax); MP/MN = 2.5 as in every vreg gate.} 60 190 0 0 0.2 0.2 {}
T {MS 40/1 nfet_01v8: mirrors vbn (2/1 at 10 uA), about 200 uA at tt, above what MN 1/0.15 draws: light starve.} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPt lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPg lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMPs lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMPb lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMNt lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNg lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMNs lab=ns}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMNb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=lMSt lab=ns}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMSg lab=vbn}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMSs lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMSb lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=in}
C {devices/opin.sym} -200 -20 0 0 {name=p5 lab=out}
