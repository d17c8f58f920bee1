v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_pfdff: the detector's edge flip-flop, on vp = vdd: y falls (q rises) on the rising edge of clk (data high);} -200 -350 0 0 0.3 0.3 {}
T {and r (active high) clears it. The pd holds r high while its window is shut, so the flop acts as one with} -200 -320 0 0 0.3 0.3 {}
T {d = win. y is the fast output: one gate from the clock (MN5-MN6) and two from the reset (x falls, y rises),} -200 -290 0 0 0.3 0.3 {}
T {so the detector's minimum pulse stays short; q = not y is for slower logic. Weak keepers on x and y make every state static} -200 -260 0 0 0.3 0.3 {}
T {(a pulse may last a whole reference period hot).} -200 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=r}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
T {MP1 1.0/0.15: x precharge, gated off by reset} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vp}
T {MP2 1.0/0.15: x precharge while clk is low} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=r}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {MN3 1.5/0.15: reset: x low at once, three times the unit: it drives MP4} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MKX W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vp}
T {MKX 0.42/0.3: weak keeper: holds x high while set (y low), so a long pulse stays static hot} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vp}
T {MP4 4.0/0.15: x low pulls y high: the reset's second gate, wide for a short minimum pulse} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=n5}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {MN5 2.0/0.15: evaluate on the clock edge, two in series at four times the unit} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=n5}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=x}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {MN6 2.0/0.15: series with MN5} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MQP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=vp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vp}
T {MQP 1.0/0.15: q = not y: the keeper and one buffer (qn = y is the fast output)} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MQN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=y}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {MQN 0.5/0.15: unit NMOS} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MKP W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=vp}
C {devices/lab_pin.sym} 420 630 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 lab=vp}
T {MKP 0.42/0.3: weak keeper inverter on y (with MKN): y static in every state} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MKN W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 820 630 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
T {MKN 0.42/0.3: weak keeper, L 0.3 so the clock edge and the reset overpower it} 860 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=r}
C {devices/opin.sym} -400 -20 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=y}
