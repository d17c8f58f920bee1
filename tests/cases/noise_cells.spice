* test cells for the ring path search

.subckt inva vp vss a y
XM1 y a vp vp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad='W * 0.29' as='W * 0.29'
XM2 y a vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad='W * 0.29' as='W * 0.29'
.ends inva

.subckt nanda vp vss a b y
XM1 y a vp vp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1
XM2 y b vp vp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1
XM3 y a n1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
XM4 n1 b vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
.ends nanda
