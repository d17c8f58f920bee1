bias bench: start-up from en, the bias outputs, power on and off, pre_v drive into a loop capacitor
* The outputs are loaded as the blocks load them: a PMOS 4/1 diode-mirror copy on vbp, an NMOS 2/1
* copy on vbn (drains held at the diode's own voltage, so each copy carries the diode's current),
* reg's 2/1 diode on ibias. At 3 us a 6 pF capacitor at 0 V is switched onto pre_v through 500 Ohm
* (the preset switch's order), and settling to 1 mV is timed; at 3.5 us a second 6 pF at 1.55 V
* is switched on, and its settling down to 1 mV above pre_v is timed.
.include ip/bias.spice
.option method=trap
Vdd vdd 0 {vdd}
Ven enr 0 pulse(0 {vdd} 100n 200p 200p 10u 20u)
Ren enr en 1k
Xb vdd 0 en vbp vbn ibias vcas pre_v bias
* copies of the diode currents
Evn dn 0 vbn 0 1
Vin dn dn2 0
Xcn dn2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
Evp dp 0 vbp 0 1
Vip dp2 dp 0
Vddc vddc 0 {vdd}
Xcp dp2 vbp vddc vddc sky130_fd_pr__pfet_01v8 W=4 L=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
* reg's diode on ibias
Vib ibias ib2 0
Xdi ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
* the loop capacitor switched onto pre_v at 3 us
Sw pre_v lc sw 0 swm
Vsw sw 0 pulse(0 1 3u 100p 100p 10u 20u)
.model swm sw vt=0.5 vh=0.1 ron=500 roff=1e12
Clc lc 0 6p
* and at 3.5 us a second 6 pF, charged to 1.55 V (the top of vctrl's compliance at tt), the other way
Sw2 pre_v lh sw2 0 swm
Vsw2 sw2 0 pulse(0 1 3.5u 100p 100p 10u 20u)
Clh lh 0 6p
.ic v(lc)=0 v(lh)=1.55
.tran 0.2n 4u
.control
set noaskquit
run
meas tran t_on when v(vbn)=0.4 rise=1
let t_on_ns = (t_on - 100e-9)*1e9
echo "startup_ns = $&t_on_ns"
meas tran vbn_v find v(vbn) at=2.9u
meas tran vbp_v find v(vbp) at=2.9u
meas tran vcas_v find v(vcas) at=2.9u
meas tran pre_v_v find v(pre_v) at=2.9u
meas tran in_a find i(Vin) at=2.9u
meas tran ip_a find i(Vip) at=2.9u
meas tran ib_a find i(Vib) at=2.9u
meas tran idd_a find i(Vdd) at=2.9u
meas tran idd_off find i(Vdd) at=90n
let vbn_ua = in_a*1e6
let vbp_ua = ip_a*1e6
let ibias_ua = ib_a*1e6
let vs = v(vdd)[0]
let bias_power_uw = -idd_a*vs*1e6
let off_power_nw = -idd_off*vs*1e9
echo "bias_power_uw = $&bias_power_uw"
echo "off_power_nw = $&off_power_nw"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbn_ua = $&vbn_ua"
echo "vbp_ua = $&vbp_ua"
echo "ibias_ua = $&ibias_ua"
echo "vcas_v = $&vcas_v"
echo "pre_v_v = $&pre_v_v"
let lim = pre_v_v - 1e-3
meas tran t_set when v(lc)=lim rise=1
let settle_ns = (t_set - 3e-6)*1e9
echo "pre_v_settle_ns = $&settle_ns"
let limh = pre_v_v + 1e-3
meas tran t_seth when v(lh)=limh fall=1
let settle_dn_ns = (t_seth - 3.5e-6)*1e9
echo "pre_v_settle_down_ns = $&settle_dn_ns"
.endc
.end
