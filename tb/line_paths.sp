drawn line bench, block alone: the injected edge's path against the ring's own
* The line block by itself on vreg_top, as in tb/line_alone.sp, with the same loads. The ring runs
* in band 00 from 0.5 ns and parks at 6 ns (en_fb low), en_ref rises at 8 ns and refd at 9 ns, so
* the reference edge is injected into the parked ring. d_fb_ps is the delay from fb's first rise
* after 3 ns to the rise of A that follows it, d_ref_ps the delay from refd's rise to the rise of A
* that follows it (both at half of their own rail), and d_fb_minus_ref_ps their difference. refd is
* an ideal 50 ps edge, so only the change of d_fb_minus_ref_ps between the schematic and the drawn
* block is the layout's mismatch of the two paths.

.param vreg_top=1.362
Vreg vreg 0 {vreg_top}
Vdd vdd 0 {vdd}
Ib vdd vbn 10u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {vdd} 6n {vdd} 6.05n 0)
Rfb enfbs en_fb 1k
Ver ers 0 pwl(0 0 8n 0 8.05n {vdd})
Rer ers en_ref 1k
Vrd refd 0 pwl(0 0 9n 0 9.05n {vdd})
.param band=0
Vb0 b0s 0 {vdd * (band - 2 * floor(band / 2))}
Vb1 b1s 0 {vdd * floor(band / 2)}
Rb0 b0s band0 1k
Rb1 b1s band1 1k

Xline vreg 0 vbn refd fb en_ref en_fb band0 band1 A e1 T Tb line

* gate loads: ls_osc (T, Tb), ls_fb (fb, T), pd replica NAND (fb), e1b and ls_e1 (e1)
Xlt1 0 T 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlt2 0 T 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xltb 0 Tb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlf1 0 fb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlf2 vreg fb vreg vreg sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlf3 0 fb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xle1 vreg e1 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xle2 0 e1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xle3 0 e1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_T  T  0 1f $ wire estimate: block pin to ls_osc and ls_fb
Cw_Tb Tb 0 1f $ wire estimate: block pin to ls_osc
Cw_fb fb 0 2f $ wire estimate: block pin to pd and ls_fb
Cw_e1 e1 0 1f $ wire estimate: block pin to e1b and ls_e1

.option method=trap
.control
tran 5p 11n
let vh = mean(v(vreg))/2
let vd = mean(v(vdd))/2
meas tran tfb when v(fb)=$&vh rise=1 td=3n
meas tran ta1 when v(a)=$&vh rise=1 td=$&tfb
meas tran trd when v(refd)=$&vd rise=1
meas tran ta2 when v(a)=$&vh rise=1 td=$&trd
let dfb = (ta1 - tfb)*1e12
let dref = (ta2 - trd)*1e12
let dd = dfb - dref
echo "d_fb_ps = $&dfb"
echo "d_ref_ps = $&dref"
echo "d_fb_minus_ref_ps = $&dd"
quit 0
.endc
.end
