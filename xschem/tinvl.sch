v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tinvl: tristate inverter on the vreg domain, one input of the ring's one-level tap mux (mux_tap). Four of them} -200 -300 0 0 0.3 0.3 {}
T {share y; en/enb select one (one-hot, static). The enable devices sit at the rails, the signal pair next to y.} -200 -270 0 0 0.3 0.3 {}
T {MPE 24/0.35 lvt: static gate, so width costs no signal load; wide to keep the series PMOS drop small (10 to 24: +3% fmax).} 60 -140 0 0 0.2 0.2 {}
T {MPA 4/0.35 lvt: y rises through two series PMOS into about 45 fF; 6 um loaded the taps more than it sped y.} 60 -40 0 0 0.2 0.2 {}
T {MNA 2.5/0.15 lvt: minimum length; with MNE about as strong as the PMOS pair at the top of vreg.} 60 190 0 0 0.2 0.2 {}
T {MNE 8/0.15 lvt: static gate (en), wide for the same reason as MPE.} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPE W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=lMPEt lab=vp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lMPEg lab=enb}
C {devices/lab_pin.sym} 20 -70 0 0 {name=lMPEs lab=pe}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lMPEb lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPAt lab=pe}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPAg lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMPAs lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMPAb lab=vp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNA W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMNAt lab=y}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNAg lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMNAs lab=ne}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMNAb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNE W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=lMNEt lab=ne}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMNEg lab=en}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMNEs lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMNEb lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=enb}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=y}
