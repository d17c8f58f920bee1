v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dmyl: dummy load on the vreg domain, the input of a tinvl without its output: a stage output that feeds no} -200 -200 0 0 0.3 0.3 {}
T {tap carries this instead, so every stage of the vcdl sees the same load on both edges (duty).} -200 -170 0 0 0.3 0.3 {}
T {MP 4/0.35 lvt as tinvl MPA, source and drain at vp; MN 2.5/0.15 lvt as tinvl MNA, source and drain at vss.} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPt lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPg lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMPs lab=vp}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMPb lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMNt lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNg lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMNs lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMNb lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
