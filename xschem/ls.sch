v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls: vreg to vdd level shifter. in and inb (vreg levels) pull x and y down through lvt NMOS against a cross-coupled} -200 -380 0 0 0.3 0.3 {}
T {PMOS pair. Each node has an early edge (its own pull-down) and a late one (pulled up after the other side fell).} -200 -350 0 0 0.3 0.3 {}
T {out is driven by two paths at once, x -> A and y -> B -> C: every out edge averages one early and one late} -200 -320 0 0 0.3 0.3 {}
T {edge, so rise and fall see the same delay (duty). vreg only names the input domain: no device sits on it.} -200 -290 0 0 0.3 0.3 {}
T {MNX/MNY 2/0.15 lvt: must beat the PMOS with Vgs = vreg; their ratio to MPX/MPY sets the floor (0.78 V at tt).} 260 190 0 0 0.2 0.2 {}
T {MPX/MPY 0.42/0.15: minimum width, weak enough for the floor; the late edge still settles within 0.2 ns.} 260 -40 0 0 0.2 0.2 {}
T {A, B, C P 1.8/0.15, N 0.5/0.15: B loads y as A loads x; A and C share out (10 fF); the P/N ratio} 660 -40 0 0 0.2 0.2 {}
T {trims rise against fall: within 1-8 ps at tt over vreg 0.9-1.3 V, 27 ps at 0.8 V.} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPXt lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPXg lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMPXs lab=x}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMPXb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPY W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=lMPYt lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMPYg lab=x}
C {devices/lab_pin.sym} 220 30 0 0 {name=lMPYs lab=y}
C {devices/lab_pin.sym} 220 0 0 0 {name=lMPYb lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNX W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMNXt lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNXg lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMNXs lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMNXb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MNY W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=lMNYt lab=y}
C {devices/lab_pin.sym} 180 200 0 0 {name=lMNYg lab=inb}
C {devices/lab_pin.sym} 220 230 0 0 {name=lMNYs lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=lMNYb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMPAt lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMPAg lab=x}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMPAs lab=out}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMPAb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=lMNAt lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMNAg lab=x}
C {devices/lab_pin.sym} 620 230 0 0 {name=lMNAs lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=lMNAb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=lMPBt lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMPBg lab=y}
C {devices/lab_pin.sym} 820 30 0 0 {name=lMPBs lab=yd}
C {devices/lab_pin.sym} 820 0 0 0 {name=lMPBb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=lMNBt lab=yd}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMNBg lab=y}
C {devices/lab_pin.sym} 820 230 0 0 {name=lMNBs lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=lMNBb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPC W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=lMPCt lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMPCg lab=yd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=lMPCs lab=out}
C {devices/lab_pin.sym} 1020 0 0 0 {name=lMPCb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNC W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=lMNCt lab=out}
C {devices/lab_pin.sym} 980 200 0 0 {name=lMNCg lab=yd}
C {devices/lab_pin.sym} 1020 230 0 0 {name=lMNCs lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=lMNCb lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vreg}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=inb}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=out}
