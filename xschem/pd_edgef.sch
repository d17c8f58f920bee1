v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_edgef: pd_edge with twice the precharge PMOS, so x is ready within about 0.15 ns of the window opening. yn falls on clk's rise and} -200 -350 0 0 0.3 0.3 {}
T {stays low until r (active high) clears it. The pd holds r high while its window is shut, so it acts as a} -200 -320 0 0 0.3 0.3 {}
T {flop with d = win. yn is one gate from the clock (MN5-MN6) and two from the reset (x falls, yn rises),} -200 -290 0 0 0.3 0.3 {}
T {so the minimum pulse stays short. Dynamic: yn floats while set and clk is low, x while clk is high;} -200 -260 0 0 0.3 0.3 {}
T {a pulse lasts at most the window (a few ns), and r holds both nodes whenever the window is shut.} -200 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=r}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
T {MP1 2.0/0.15: x precharge, off while reset; twice pd_edge's} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vp}
T {MP2 2.0/0.15: x precharge while clk is low; twice pd_edge's} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=r}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {MN3 1.5/0.15: reset: x low at once; three units, it drives MP4} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=yn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vp}
T {MP4 4.0/0.15: x low pulls yn high: the reset's second gate, wide for a short minimum pulse} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=yn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {MN5 2.0/0.15: evaluate on the clock edge, two in series at four units} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=x}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {MN6 2.0/0.15: series with MN5; x settled before the edge} 460 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=r}
C {devices/opin.sym} -400 -20 0 0 {name=p5 lab=yn}
