v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {invsl: skewed lvt inverter on vreg, Tb = not T for the osc level shifter in mux_tap. The shifter averages in} -200 -260 0 0 0.3 0.3 {}
T {and not-inb, so a lag of Tb that is equal on both edges costs no duty; an unequal one does. T rises slowly} -200 -230 0 0 0.3 0.3 {}
T {(series PMOS of the tristate mux): a low switching point (strong N, weak P) trips early on it and late on T's fall.} -200 -200 0 0 0.3 0.3 {}
T {P 1.3/0.35 lvt, N 2.2/0.15 lvt: lags 189/195 ps at 500 MHz (tt), osc duty 49.3% (P 2.5 N 1.5: 232/133 ps, 44.1%).} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1.3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=lM2t lab=y}
C {devices/lab_pin.sym} -20 200 0 0 {name=lM2g lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=lM2s lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=lM2b lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=y}
