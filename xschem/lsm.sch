v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsm: vreg to vdd level shifter for the detector's compared paths, ls's cross-coupled pair with devices} -200 -420 0 0 0.3 0.3 {}
T {sized for matching. in and inb pull x and y down through lvt NMOS against a cross-coupled PMOS pair;} -200 -390 0 0 0.3 0.3 {}
T {out rises with x's early fall (A) and falls with y's early fall (B, then C through MNI): no edge waits for the pair to regenerate.} -200 -360 0 0 0.3 0.3 {}
T {vreg only names the input domain: no device sits on it.} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPX W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPXt lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPXg lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMPXs lab=x}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMPXb lab=vdd}
T {MPX/MPY 1.0/0.5: 8x the area of ls's pair for Vt matching, and weaker, which lowers the floor} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPY W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMPYt lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMPYg lab=x}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMPYs lab=y}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMPYb lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNX W=4 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMNXt lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMNXg lab=in}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMNXs lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMNXb lab=vss}
T {MNX/MNY 4/0.3 lvt: 4x ls's area at ls's strength; twice the length halves the short-channel spread} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNY W=4 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lMNYt lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMNYg lab=inb}
C {devices/lab_pin.sym} 920 30 0 0 {name=lMNYs lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=lMNYb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lMPAt lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMPAg lab=x}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lMPAs lab=out}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lMPAb lab=vdd}
T {A pulls out up alone: averaged with a pull-up from y, out stood on a shelf near 1.15 V whose crossing in the next inverter moved 40 ps with mismatch} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=lMNAt lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lMNAg lab=x}
C {devices/lab_pin.sym} 1520 30 0 0 {name=lMNAs lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=lMNAb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPB W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lMPBt lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMPBg lab=y}
C {devices/lab_pin.sym} 20 330 0 0 {name=lMPBs lab=yd}
C {devices/lab_pin.sym} 20 300 0 0 {name=lMPBb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=lMNBt lab=yd}
C {devices/lab_pin.sym} 280 300 0 0 {name=lMNBg lab=y}
C {devices/lab_pin.sym} 320 330 0 0 {name=lMNBs lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=lMNBb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNC W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=lMNCt lab=out}
C {devices/lab_pin.sym} 880 300 0 0 {name=lMNCg lab=yd}
C {devices/lab_pin.sym} 920 330 0 0 {name=lMNCs lab=nc}
C {devices/lab_pin.sym} 920 300 0 0 {name=lMNCb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MNI W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=lMNIt lab=nc}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lMNIg lab=inb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=lMNIs lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=lMNIb lab=vss}
T {MNC 4/0.15 in series with MNI 4/0.15 lvt (gate inb): out falls with y, but only once in has fallen, so y's late rise on a rising edge does not fight A} 640 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vreg}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=inb}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=out}
