bias bench: start-up, bias outputs, power, the three presets through the real loop filter
* The outputs carry the loads the blocks put on them: a PMOS 4/1 copy on vbp and an NMOS 2/1 copy
* on vbn (drains held at the diode's own voltage, so each copy carries the diode's current), reg on
* ibias and vcas with its follower's gate on vctrl and a resistor for the ring's current, and the
* real lpf between the presets and vctrl. en rises at 100 ns. The preset select (preset1 preset0)
* comes from a logic output through 200 Ohm with 100 ps edges:
*   3.0 us  01 pre_lo, from vctrl = 0 V (the filter's .ic)
*   3.5 us  11 pre_hi, from pre_lo
*   4.0 us  10 pre_v, from pre_hi
*   4.5 us  00 released, the filter holds
*   5.0 us  10 pre_v, from vdd - 0.25 V (the released filter pulled there at 4.6-4.8 us)
* Each settling time is from the select edge to the last crossing of 1 mV (and 10 mV) about the
* settled value, taken 400 ns after the edge.
.include ip/bias.spice
.include ip/reg.spice
.include ip/lpf.spice
.option method=trap
.param tsel=100p
Vdd vdd 0 {vdd}
Ven enr 0 pulse(0 {vdd} 100n 200p 200p 10u 20u)
Ren enr en 1k
Xb vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias

* copies of the diode currents
Evn dn 0 vbn 0 1
Vin dn dn2 0
Xcn dn2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
Evp dp 0 vbp 0 1
Vip dp2 dp 0
Vddc vddc 0 {vdd}
Xcp dp2 vbp vddc vddc sky130_fd_pr__pfet_01v8 W=4 L=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'

* reg on ibias and vcas; its follower loads vctrl, 10 kOhm stands for the ring
Vib ibias ib2 0
Xr vdd 0 vctrl vcas ib2 vreg reg
Rl vreg 0 10k

* preset select from the logic
Vp0 p0s 0 pwl(0 0 3u 0 {3u+tsel} {vdd} 3.5u {vdd} {3.5u+tsel} {vdd} 4u {vdd} {4u+tsel} 0 5u 0)
Rp0 p0s preset0 200
Vp1 p1s 0 pwl(0 0 3.5u 0 {3.5u+tsel} {vdd} 4.5u {vdd} {4.5u+tsel} 0 5u 0 {5u+tsel} {vdd})
Rp1 p1s preset1 200
Xf vctrl 0 preset0 preset1 pre_lo pre_v pre_hi vdd lpf
Cw_pre_lo pre_lo 0 3f $ wire estimate: bias to lpf
Cw_pre_v pre_v 0 3f $ wire estimate: bias to lpf
Cw_pre_hi pre_hi 0 3f $ wire estimate: bias to lpf

* the pump's top stand-in: vctrl pulled to vdd - 0.25 V through a kit PMOS, 4.6-4.8 us
Vtop vtop 0 {vdd-0.25}
Vpg pgs 0 pwl(0 {vdd} 4.6u {vdd} {4.6u+tsel} 0 4.8u 0 {4.8u+tsel} {vdd})
Xpu vctrl pgs vtop vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad='20*0.29' as='20*0.29' pd='2*(20+0.29)' ps='2*(20+0.29)'
.ic v(vctrl)=0
.tran 0.2n 5.6u
.control
set noaskquit
run
* ---- start-up and the bias outputs
meas tran t_on when v(vbn)=0.4 rise=1
let t_on_ns = (t_on - 100e-9)*1e9
echo "startup_ns = $&t_on_ns"
meas tran vbn_v find v(vbn) at=2.9u
meas tran vbp_v find v(vbp) at=2.9u
meas tran vcas_v find v(vcas) at=2.9u
meas tran in_a find i(Vin) at=2.9u
meas tran ip_a find i(Vip) at=2.9u
meas tran ib_a find i(Vib) at=2.9u
meas tran idd_a find i(Vdd) at=2.9u
meas tran irg_a find i(Vib) at=2.9u
meas tran idd_off find i(Vdd) at=90n
let vbn_ua = in_a*1e6
let vbp_ua = ip_a*1e6
let ibias_ua = ib_a*1e6
let vs = v(vdd)[0]
let off_power_nw = -idd_off*vs*1e9
echo "off_power_nw = $&off_power_nw"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbn_ua = $&vbn_ua"
echo "vbp_ua = $&vbp_ua"
echo "ibias_ua = $&ibias_ua"
echo "vcas_v = $&vcas_v"

* ---- the presets and the settled filter at each select
meas tran pre_lo_v find v(pre_lo) at=2.9u
meas tran pre_v_v find v(pre_v) at=2.9u
meas tran pre_hi_v find v(pre_hi) at=2.9u
echo "pre_lo_v = $&pre_lo_v"
echo "pre_v_v = $&pre_v_v"
echo "pre_hi_v = $&pre_hi_v"
let step_lo_mv = (pre_v_v - pre_lo_v)*1e3
let step_hi_mv = (pre_hi_v - pre_v_v)*1e3
echo "pre_step_lo_mv = $&step_lo_mv"
echo "pre_step_hi_mv = $&step_hi_mv"

* each select: settled value 400 ns after its edge, then the last time vctrl was 1 mV and 10 mV
* away from it on the side it came from (each band is crossed, since every step is large)
meas tran vfin1 find v(vctrl) at=3.4u
let b1_1 = vfin1 - 1e-3
let b10_1 = vfin1 - 10e-3
meas tran ts1 when v(vctrl)=b1_1 rise=last from=3u to=3.4u
meas tran tt1 when v(vctrl)=b10_1 rise=last from=3u to=3.4u
let s1_1 = (ts1 - 3e-6)*1e9
let s10_1 = (tt1 - 3e-6)*1e9
echo "settle_lo_from_0_ns = $&s1_1"
echo "settle10_lo_from_0_ns = $&s10_1"
echo "vctrl_lo_from_0_v = $&vfin1"

meas tran vfin2 find v(vctrl) at=3.9u
let b1_2 = vfin2 - 1e-3
let b10_2 = vfin2 - 10e-3
meas tran ts2 when v(vctrl)=b1_2 rise=last from=3.5u to=3.9u
meas tran tt2 when v(vctrl)=b10_2 rise=last from=3.5u to=3.9u
let s1_2 = (ts2 - 3.5e-6)*1e9
let s10_2 = (tt2 - 3.5e-6)*1e9
echo "settle_hi_from_lo_ns = $&s1_2"
echo "settle10_hi_from_lo_ns = $&s10_2"
echo "vctrl_hi_from_lo_v = $&vfin2"

meas tran vfin3 find v(vctrl) at=4.4u
let b1_3 = vfin3 + 1e-3
let b10_3 = vfin3 + 10e-3
meas tran ts3 when v(vctrl)=b1_3 fall=last from=4u to=4.4u
meas tran tt3 when v(vctrl)=b10_3 fall=last from=4u to=4.4u
let s1_3 = (ts3 - 4e-6)*1e9
let s10_3 = (tt3 - 4e-6)*1e9
echo "settle_v_from_hi_ns = $&s1_3"
echo "settle10_v_from_hi_ns = $&s10_3"
echo "vctrl_v_from_hi_v = $&vfin3"

meas tran vfin4 find v(vctrl) at=5.4u
let b1_4 = vfin4 + 1e-3
let b10_4 = vfin4 + 10e-3
meas tran ts4 when v(vctrl)=b1_4 fall=last from=5u to=5.4u
meas tran tt4 when v(vctrl)=b10_4 fall=last from=5u to=5.4u
let s1_4 = (ts4 - 5e-6)*1e9
let s10_4 = (tt4 - 5e-6)*1e9
echo "settle_v_from_top_ns = $&s1_4"
echo "settle10_v_from_top_ns = $&s10_4"
echo "vctrl_v_from_top_v = $&vfin4"

* released: drift of the held filter over 50 ns before the pull-up
meas tran vh0 find v(vctrl) at=4.54u
meas tran vh1 find v(vctrl) at=4.59u
let droop_uv = (vh1 - vh0)*1e6
echo "held_drift_uv = $&droop_uv"
meas tran idd_on find i(Vdd) at=4.8u
meas tran irg_on find i(Vib) at=4.8u
let bias_power_uw = -idd_on*vs*1e6
echo "bias_reg_power_uw = $&bias_power_uw"
.endc
.end
