v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_tspcn: positive-edge TSPC flip-flop (Yuan-Svensson, 9 devices) with the inverting output qb = not d;} -200 -290 0 0 0.3 0.3 {}
T {for flops inside the pd, where qb drives one gate near by. qb is dynamic while clk is low: the pd clocks} -200 -260 0 0 0.3 0.3 {}
T {it on every reference edge, so it floats at most half a reference period (20 ns).} -200 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
T {M1 1.0/0.15: stage 1 (clk low: x = not d), two PMOS in series} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vp}
T {M2 1.0/0.15: stage 1 clock, off while clk high (x holds)} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {M3 0.5/0.15: stage 1 pull-down} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=yy}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vp}
T {M4 0.8/0.15: stage 2 precharge of yy while clk low} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=yy}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {M5 1.2/0.15: stage 2 evaluate; strong so yy falls before stage 3 can glitch} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {M6 1.2/0.15: stage 2 clock foot} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=vp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 lab=qb}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=yy}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vp}
T {M7 1.0/0.15: stage 3 pull-up (qb = not yy)} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {M8 0.6/0.15: stage 3 clocked pull-down, weaker than stage 2} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=yy}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {M9 0.6/0.15: series with M8} 60 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -20 0 0 {name=p5 lab=qb}
