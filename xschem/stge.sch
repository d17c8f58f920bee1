v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stge: the vcdl stage behind a tap, gated off by band. off low: a stg with MPE in series. off high: out held low, so} -200 -300 0 0 0.3 0.3 {}
T {the stages behind it stand still and leave the idle mux inputs high, whatever their input does.} -200 -270 0 0 0.3 0.3 {}
T {MPE 10/0.35 lvt: static gate at the rail, so out carries no extra drain and pm charges MP's rise locally; next to out (5 um) it slowed band 1 by 9%.} 60 -140 0 0 0.2 0.2 {}
T {MP 2.5/0.35 lvt: as in stg, so the tap before it sees the load of any stage.} 60 -40 0 0 0.2 0.2 {}
T {MN 1/0.15 lvt, MS 40/1: as in stg.} 60 190 0 0 0.2 0.2 {}
T {MH 0.42/0.15: holds out low while off (static, nothing fights it); minimum size for the least drain load on out.} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPE W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=lMPEt lab=vp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lMPEg lab=off}
C {devices/lab_pin.sym} 20 -70 0 0 {name=lMPEs lab=pm}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lMPEb lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMPt lab=pm}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 530 0 0 {name=lMHt lab=out}
C {devices/lab_pin.sym} -20 560 0 0 {name=lMHg lab=off}
C {devices/lab_pin.sym} 20 590 0 0 {name=lMHs lab=vss}
C {devices/lab_pin.sym} 20 560 0 0 {name=lMHb lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=off}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=out}
