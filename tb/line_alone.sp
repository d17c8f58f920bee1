drawn line bench, block alone: the ring's fastest band at the top of vctrl
* The line block by itself, so that every cell of the bench is drawn: vreg is held at what the
* schematic regulator gives at the top of vctrl (vdd - 0.25 V) with this block as its load, at the
* corner's temperature and supply (tb/line_top.sp, the corner's parameter vreg_top). vbn is a kit
* NMOS diode of the bias block's size (2/1) on 10 uA. The block's outputs carry the gates that the
* IP hangs on them: the osc and fb level shifters' inputs (lvt 2/0.15) on T, Tb and fb, the pd's
* replica NAND input on fb, and the e1 inverter and e1 level shifter on e1.
* Band 00 unless the parameter band (0 to 3, band1 band0 as a binary number) says otherwise, en_fb
* rises at 0.5 ns, en_ref and refd low. f_top_mhz comes from the rising crossings
* of T at vreg/2 after 3 ns; fewer than three is a stopped ring and the bench exits with an error.

.param vreg_top=1.362
Vreg vreg 0 {vreg_top}
Vdd vdd 0 {vdd}
Ib vdd vbn 10u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rfb enfbs en_fb 1k
Rer en_ref 0 1k
Rrd refd 0 1k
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
tran 10p 15n
let vh = mean(v(vreg))/2
let n = length(time)
let nm = n - 1
let nm2 = n - 2
let hi = v(t) gt vh
let r = hi[1,$&nm] * (1 - hi[0,$&nm2])
let tt1 = time[1,$&nm]
let rr = r * (tt1 gt 3n)
let nr = mean(rr)*nm
if nr lt 3
  echo "drawn line bench failed: the ring stopped (fewer than three rising edges of T after 3 ns)"
  quit 1
end
let t0 = vecmin(tt1*rr + 1*(1 - rr))
let tp = (vecmax(tt1*rr) - t0)/(nr - 1)
let f = 1/tp/1e6
echo "rising edges counted: $&nr"
echo "f_top_mhz = $&f"
quit 0
.endc
.end
