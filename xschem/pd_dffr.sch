v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_dffr: static master-slave D flip-flop, rising edge, asynchronous reset r (active high), on vp = vdd.} -200 -350 0 0 0.3 0.3 {}
T {Master (d through a transmission gate, NAND with rb, clocked-inverter keeper) is transparent while clk is low;} -200 -320 0 0 0.3 0.3 {}
T {slave (transmission gate, NOR with r, keeper) while clk is high. Reset clears both latches: q low in one} -200 -290 0 0 0.3 0.3 {}
T {gate through the NOR, the master through rb. Static, so a state holds through a 40 ns reference period hot.} -200 -260 0 0 0.3 0.3 {}
T {Used by the pd for the harmonic flop (Detect), the lag and far flags and the retiming flops (r = vss).} -200 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vp}
T {MCP 1.0/0.15: clock inverter; ckb drives both transmission gates and clocked inverters} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {MCN 0.5/0.15: unit NMOS; PMOS twice for equal edges} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MRP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=rb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=r}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vp}
T {MRP 1.0/0.15: reset inverter for the master's NAND} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=rb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=r}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {MRN 0.5/0.15: unit NMOS of the vdd gates} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {MT1N 0.5/0.15: input gate, on while clk low; unit, d is a slow level} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MT1P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=d}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vp}
T {MT1P 0.5/0.15: input gate PMOS half, unit} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MRA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=r}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {MRA 0.42/0.15: reset pulls a low at once, so the master is cleared within a short clear pulse} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MB1P W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=vp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vp}
T {MB1P 1.0/0.15: master NAND(a, rb): b = not a; rb low forces b high (stores 0)} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB2P W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=vp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=rb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vp}
T {MB2P 1.0/0.15: reset pull-up of b} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MB1N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 420 630 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 lab=a}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
T {MB1N 1.0/0.15: two in series: twice the unit} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MB2N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 lab=rb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
T {MB2N 1.0/0.15: series with MB1N} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MF1P1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l45 lab=vp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l46 lab=fa}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l48 lab=vp}
T {MF1P1 0.42/0.15: master keeper (clocked inverter, on while clk high): weak, minimum} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MF1P2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l49 lab=fa}
C {devices/lab_pin.sym} 20 930 0 0 {name=l50 lab=a}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 lab=ckb}
C {devices/lab_pin.sym} 20 900 0 0 {name=l52 lab=vp}
T {MF1P2 0.42/0.15: keeper clock PMOS} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MF1N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 0 {name=l53 lab=a}
C {devices/lab_pin.sym} 420 930 0 0 {name=l54 lab=fan}
C {devices/lab_pin.sym} 380 900 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 420 900 0 0 {name=l56 lab=vss}
T {MF1N2 0.42/0.15: keeper clock NMOS} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MF1N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 0 {name=l57 lab=fan}
C {devices/lab_pin.sym} 820 930 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l59 lab=b}
C {devices/lab_pin.sym} 820 900 0 0 {name=l60 lab=vss}
T {MF1N1 0.42/0.15: keeper data NMOS} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MT2N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l61 lab=c}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l62 lab=b}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l64 lab=vss}
T {MT2N 1.5/0.15: slave gate, on while clk high; 1.5 um to drive the output NOR's 4 um of gate quickly} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MT2P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l65 lab=b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l66 lab=c}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l67 lab=ckb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l68 lab=vp}
T {MT2P 1.5/0.15: slave gate PMOS half} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MQ1P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l69 lab=vp}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l70 lab=nq}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l71 lab=r}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l72 lab=vp}
T {MQ1P 3.0/0.15: output NOR(c, r): q = not c; r high forces q low in one gate (short reset-to-q)} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MQ2P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l73 lab=nq}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l75 lab=c}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l76 lab=vp}
T {MQ2P 3.0/0.15: two PMOS in series, three times the NMOS: a short clock-to-q (sets the far flag's threshold)} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MQ1N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l79 lab=c}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l80 lab=vss}
T {MQ1N 1.0/0.15: q drives a few gates of the pd and the keeper} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MQ2N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l83 lab=r}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l84 lab=vss}
T {MQ2N 1.0/0.15: reset pull-down of q} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MF2P1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l85 lab=vp}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l86 lab=fc}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l88 lab=vp}
T {MF2P1 0.42/0.15: slave keeper (clocked inverter, on while clk low): weak, minimum} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MF2P2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l89 lab=fc}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l90 lab=c}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l91 lab=clk}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l92 lab=vp}
T {MF2P2 0.42/0.15: keeper clock PMOS} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MF2N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l93 lab=c}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l94 lab=fcn}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l95 lab=ckb}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l96 lab=vss}
T {MF2N2 0.42/0.15: keeper clock NMOS} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MF2N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l97 lab=fcn}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l99 lab=q}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l100 lab=vss}
T {MF2N1 0.42/0.15: keeper data NMOS} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MOP W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l101 lab=vp}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l103 lab=q}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l104 lab=vp}
T {MOP 1.5/0.15: qb = not q: drives the outside loads, so q stays light and fast} 460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MON W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l108 lab=vss}
T {MON 0.75/0.15: 1.5 times the unit, for a few gates and a wire} 860 1740 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=r}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=qb}
