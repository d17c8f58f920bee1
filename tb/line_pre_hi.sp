drawn line bench: the ring's fastest band at the preset pre_hi
* The line block (drawn or schematic) on the real regulator, bias and loop filter, free-running in
* band 00 with the filter's select on pre_hi (preset 11) and no bench resistor, so vctrl sits at the
* bias block's pre_hi, the highest preset and the lock point's upper bracket. en_fb rises at 0.5 ns,
* en_ref and refd stay low. The loads outside the block are the line bench's: the osc, e1 and fb
* level shifters and the pd's replica NAND, with estimated wires only between the block's pins and
* those loads. f_pre_hi_mhz comes from the rising crossings of T at vreg/2 after 3 ns; fewer than
* three crossings is a stopped ring and the bench exits with an error. Prints f_pre_hi_mhz,
* vreg_pre_hi_v and pre_hi_v.

Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Vp0 preset0 0 {vdd}
Vp1 preset1 0 {vdd}
Xlpf vctrl 0 preset0 preset1 pre_lo pre_v pre_hi vdd lpf
Xreg vdd 0 vctrl vcas ibias vreg reg

* controls: band 00, the ring released from the parked state at 0.5 ns
Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rfb enfbs en_fb 1k
Rer en_ref 0 1k
Rrd refd 0 1k
Rb0 band0 0 1k
Rb1 band1 0 1k

Xline vreg 0 vbn refd fb en_ref en_fb band0 band1 A e1 T Tb line
Xls_osc vdd vreg 0 T Tb osc ls
Xe1b    vreg 0 e1 e1b invl
Xls_e1  vdd vreg 0 e1 e1b e1v ls
Xls_fb  vdd vreg 0 fb T fbv ls
Xpdrep  vreg 0 fb vreg pdr nand2l
Cosc osc 0 10f
Ce1v e1v 0 3f
Cfbv fbv 0 3f
Cw_T    T    0 1f $ wire estimate: line to ls_osc and ls_fb
Cw_Tb   Tb   0 1f $ wire estimate: line to ls_osc
Cw_fb   fb   0 2f $ wire estimate: line to pd and ls_fb
Cw_e1   e1   0 1f $ wire estimate: line to e1b and ls_e1
Cw_e1b  e1b  0 1f $ wire estimate

.option method=trap
.control
tran 10p 15n
let vh = v(vreg)[length(v(vreg))-1]/2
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
let vr = mean(v(vreg))
echo "rising edges counted: $&nr"
let vp = mean(v(pre_hi))
echo "f_pre_hi_mhz = $&f"
echo "vreg_pre_hi_v = $&vr"
echo "pre_hi_v = $&vp"
quit 0
.endc
.end
