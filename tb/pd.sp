* pd bench: detector gain and offset over -500...+500 ps of phase error, minimum pulses, HLD and
* steering, Detect held until the following window shuts, retimed flags, en, and power.
* device_count is the number of transistors inside the pd after flattening (ngspice listing expand).
*
* The bench plays the ring and the divider as they behave around the pd: fb toggles at a half period
* d (1 ns: 500 MHz, N = 5, 100 MHz reference); after each injection at a reference edge tr_k, fb
* falls d later, runs N cycles, and its Nth falling edge opens the window 0.35 ns later (through the
* ls and the park flop); fb's next rising edge, at tf_k = tr_k + e_k, is the compared edge; the
* window shuts 0.45 ns after fb's first fall after the injection (the divider's hand-back), d after
* the reference edge. Every input is a 50 ps ramp through 200 ohm into the pin and an estimate of its other
* loads. e = tf - tr: positive when the reference edge comes first (line slow: UP).
*
* mode 0: windows compare the reference edges at 5, 15, 25, 35 ns; the second has error e.
* mode 1: harmonic: the ring runs at twice the period after the first window, so the window is still
*         shut at the reference edge at 15 ns (Detect set) and opens to compare the edge at 25 ns,
*         with error e; later windows compare 35 and 45 ns.
* vreg of the replica paths is a bench source: vregb, 0.9 V at tt; ff is run with vregb=1.1 and ss
* with vregb=0.9 (signoff sim ... --at vregb=0.9): at ss, 0.7 V is under the ls's floor and no edge
* reaches the detector.

.param vregb = 0.9
.param mode = 0
.param e = 0
.param env = 1
.param te = 50p
.param tr1 = 5n
.param tr2 = {15n + 10n*mode}
.param tr3 = {tr2 + 10n}
.param tr4 = {tr3 + 10n}
.param tf1 = {tr1}
.param tf2 = {tr2 + e}
.param tf3 = {tr3}
.param tf4 = {tr4}
.param d1 = 1n
.param d2 = {(tf2 - tr1)/10}
.param d3 = {(tf3 - tr2)/10}
.param d4 = {(tf4 - tr3)/10}
.param wr1 = {tf1 - d1 + 0.35n}
.param wr2 = {tf2 - d2 + 0.35n}
.param wr3 = {tf3 - d3 + 0.35n}
.param wr4 = {tf4 - d4 + 0.35n}
.param wf1 = {tr1 + d2 + 0.45n}
.param wf2 = {tr2 + d3 + 0.45n}
.param wf3 = {tr3 + d4 + 0.45n}
.param wf4 = {tr4 + d4 + 0.45n}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreg vreg 0 {vregb}

* reference (vdd level, from refbuf): 100 MHz, rising at 5, 15, 25 ... ns
Vref refs 0 PULSE(0 {vdd} 5n {te} {te} {5n - te} 10n)
Rref refs refd 200
Cref refd 0 5f $ mux_in's input and the wire from refbuf

* fb (vreg level, from the ring's inverter)
Vfb fbs 0 PWL(
+ 0 0 {1n} 0 {1n+te} vregb {2n} vregb {2n+te} 0 {3n} 0 {3n+te} vregb {4n} vregb {4n+te} 0
+ {tf1} 0 {tf1+te} vregb {tr1+1*d2} vregb {tr1+1*d2+te} 0 {tr1+2*d2} 0 {tr1+2*d2+te} vregb
+ {tr1+3*d2} vregb {tr1+3*d2+te} 0 {tr1+4*d2} 0 {tr1+4*d2+te} vregb {tr1+5*d2} vregb
+ {tr1+5*d2+te} 0 {tr1+6*d2} 0 {tr1+6*d2+te} vregb {tr1+7*d2} vregb {tr1+7*d2+te} 0
+ {tr1+8*d2} 0 {tr1+8*d2+te} vregb {tr1+9*d2} vregb {tr1+9*d2+te} 0 {tf2} 0 {tf2+te} vregb
+ {tr2+1*d3} vregb {tr2+1*d3+te} 0 {tr2+2*d3} 0 {tr2+2*d3+te} vregb {tr2+3*d3} vregb
+ {tr2+3*d3+te} 0 {tr2+4*d3} 0 {tr2+4*d3+te} vregb {tr2+5*d3} vregb {tr2+5*d3+te} 0
+ {tr2+6*d3} 0 {tr2+6*d3+te} vregb {tr2+7*d3} vregb {tr2+7*d3+te} 0 {tr2+8*d3} 0
+ {tr2+8*d3+te} vregb {tr2+9*d3} vregb {tr2+9*d3+te} 0 {tf3} 0 {tf3+te} vregb {tr3+1*d4} vregb
+ {tr3+1*d4+te} 0 {tr3+2*d4} 0 {tr3+2*d4+te} vregb {tr3+3*d4} vregb {tr3+3*d4+te} 0
+ {tr3+4*d4} 0 {tr3+4*d4+te} vregb {tr3+5*d4} vregb {tr3+5*d4+te} 0 {tr3+6*d4} 0
+ {tr3+6*d4+te} vregb {tr3+7*d4} vregb {tr3+7*d4+te} 0 {tr3+8*d4} 0 {tr3+8*d4+te} vregb
+ {tr3+9*d4} vregb {tr3+9*d4+te} 0 {tf4} 0 {tf4+te} vregb {tr4+d4} vregb {tr4+d4+te} 0 )
Rfb fbs fb 200
Cfb fb 0 5f $ mux_in's input and the wire from the inverter

* win (vdd level, from divn)
Vwin wins 0 PWL(0 0
+ {wr1} 0 {wr1+te} {vdd} {wf1} {vdd} {wf1+te} 0
+ {wr2} 0 {wr2+te} {vdd} {wf2} {vdd} {wf2+te} 0
+ {wr3} 0 {wr3+te} {vdd} {wf3} {vdd} {wf3+te} 0
+ {wr4} 0 {wr4+te} {vdd} {wf4} {vdd} {wf4+te} 0 )
Rwin wins win 200
Cwin win 0 5f $ wire from divn

Ven ens 0 {env*vdd}
Ren ens en 1k

XDUT vdd vreg vss refd fb win en up dn slow_q lag_q far_q pd
* loads: the cp's input inverters (16 um of gate each) and the wire to them; the logic's flop inputs
Cup up 0 30f
Cdn dn 0 30f
Cslow slow_q 0 5f
Clag lag_q 0 5f
Cfar far_q 0 5f

.option method=trap
.include ip/pd.spice

.control
set noaskquit
* ---- device count: transistor instances inside the pd after flattening ----------------------------
listing expand > pd_listing.txt
shell echo "device_count = `grep -c ': m[.]xdut' pd_listing.txt`"
* ---- detector transfer: the second window (reference edge at 15 ns) with an error ea at the copies
* of A (ra, fa), where the detector should read zero; the pin error is ea less the copies' skew
let tgts = vector(13)
compose tgts values (-500) (-300) (-200) (-100) (-50) (-20) 0 20 50 100 200 300 500
let nerr = length(tgts)
let i0 = 6
let dws = vector(nerr)
let wus = vector(nerr)
let wds = vector(nerr)
let lags = vector(nerr)
let fars = vector(nerr)
let eas = vector(nerr)
let z = vector(8)
let zz = vector(3)
let i = 0
* ---- error zero at the pins, timed in detail: the copies of A, pulse widths, paths, margin, power ----
tran 5p 20n 0 5p
let vh = v(vdd)[0] / 2
let vq = v(vreg)[0] / 2
meas tran idd avg i(Vdd) from=10n to=20n
meas tran ireg avg i(Vreg) from=10n to=20n
let pvdd = -v(vdd)[0] * idd * 1e6
let pvreg = -v(vreg)[0] * ireg * 1e6
let pwr = pvdd + pvreg
meas tran tra0 when v(xdut.ra)=vq rise=1 td=14n
meas tran tfa0 when v(xdut.fa)=vq rise=1 td=14n
meas tran tckr when v(xdut.rr)=vh rise=1 td=14n
meas tran twinp when v(xdut.enw)=vh fall=1 td=14n
meas tran tckf when v(xdut.rf)=vh rise=1 td=14n
meas tran tfbin when v(fb)=vq rise=1 td=14n
meas tran twin_r when v(win)=vh rise=1 td=13n
let zz[0] = (tckf - tfbin) * 1e12
let zz[1] = (tckr - twin_r) * 1e12
let zz[2] = (tckf - twin_r) * 1e12
let z[0] = (tfa0 - tra0) * 1e12
let z[1] = (tckr - 15n) * 1e12
let z[2] = (twinp - tckf) * 1e12
let z[3] = pvdd
let z[4] = pvreg
let z[5] = pwr

while i < nerr
  let ee = (tgts[i] - z[0]) * 1e-12
  alterparam e = $&ee
  reset
  tran 5p 20n 0 5p
  meas tran aup integ v(up) from=12n to=20n
  meas tran adn integ v(dn) from=12n to=20n
  meas tran lagv find v(xdut.lagf) at=19.5n
  meas tran farv find v(xdut.farf) at=19.5n
  let vdd0 = v(vdd)[0]
  let vq = v(vreg)[0] / 2
  meas tran tra when v(xdut.ra)=vq rise=1 td=14.2n
  meas tran tfa when v(xdut.fa)=vq rise=1 td=14.2n
  let eas[i] = (tfa - tra) * 1e12
  let wus[i] = aup / vdd0 * 1e12
  let wds[i] = adn / vdd0 * 1e12
  let dws[i] = wus[i] - wds[i]
  let lags[i] = floor(lagv / vdd0 + 0.5)
  let fars[i] = floor(farv / vdd0 + 0.5)
  let i = i + 1
end
* least-squares line of UP-DN (pulse areas over vdd) against the measured error at the copies of A
let em = mean(eas)
let dm = mean(dws)
let gain = mean((eas - em) * (dws - dm)) / mean((eas - em) * (eas - em))
let offa = dm - gain * em
let lin = vecmax(abs(dws - dm - gain * (eas - em)))
let off0 = dws[i0] - gain * eas[i0]
let z[6] = gain
let z[7] = off0
let wmin = vecmin(wus)
if vecmin(wds) < wmin
  let wmin = vecmin(wds)
end
let skew = z[0]
let path = z[1]
let wmarg = z[2]
let pvdd = z[3]
let pvreg = z[4]
let pwr = z[5]
let wu0 = wus[i0]
let wd0 = wds[i0]
let k = 0
while k < nerr
  let ev = tgts[k]
  let dv = dws[k]
  let av = eas[k]
  let lv = lags[k]
  let fv = fars[k]
  if ev < 0
    let ea = -ev
    echo "updn_ps_m$&ea = $&dv"
    echo "err_a_ps_m$&ea = $&av"
    echo "lag_m$&ea = $&lv"
    echo "far_m$&ea = $&fv"
  else
    echo "updn_ps_p$&ev = $&dv"
    echo "err_a_ps_p$&ev = $&av"
    echo "lag_p$&ev = $&lv"
    echo "far_p$&ev = $&fv"
  end
  let k = k + 1
end
echo "gain = $&gain"
echo "offset_fit_ps = $&offa"
echo "offset_ps = $&off0"
echo "linearity_ps = $&lin"
echo "up_at_zero_ps = $&wu0"
echo "dn_at_zero_ps = $&wd0"
echo "min_pulse_ps = $&wmin"
echo "mux_copy_skew_ps = $&skew"
echo "refd_to_clock_ps = $&path"
echo "window_margin_ps = $&wmarg"
let fbclk = zz[0]
let winrise = zz[1]
let winfall = zz[2]
echo "fb_to_clock_ps = $&fbclk"
echo "window_before_rr_ps = $&winrise"
echo "window_before_rf_ps = $&winfall"
echo "power_vdd_uw = $&pvdd"
echo "power_vreg_uw = $&pvreg"
echo "power_uw = $&pwr"

* ---- harmonic: Detect set by the edge at 15 ns, the window compares 25 ns, fb 300 ps first ---------
alterparam mode = 1
alterparam e = -300p
reset
tran 5p 40n 0 5p
let vdd0 = v(vdd)[0]
let vh = vdd0 / 2
meas tran nwu integ v(up) from=10n to=22n
meas tran nwd integ v(dn) from=10n to=22n
meas tran su integ v(up) from=22n to=30n
meas tran sd integ v(dn) from=22n to=30n
meas tran det14 find v(xdut.det) at=14.9n
meas tran det17 find v(xdut.det) at=17n
meas tran tckl when v(xdut.rr)=vh rise=1 td=24n
meas tran twp when v(xdut.enw)=vh fall=1 td=24n
meas tran detck find v(xdut.det) when v(xdut.rr)=vh rise=1 td=24n
meas tran detwp find v(xdut.det) when v(xdut.enw)=vh fall=1 td=24n
meas tran det28 find v(xdut.det) at=28n
meas tran sq27 find v(slow_q) at=27.5n
meas tran lq27 find v(lag_q) at=27.5n
meas tran fq27 find v(far_q) at=27.5n
meas tran sq37 find v(slow_q) at=37.5n
meas tran lq37 find v(lag_q) at=37.5n
meas tran fq37 find v(far_q) at=37.5n
meas tran tref25 when v(refd)=vh rise=1 td=24n
meas tran tsq when v(slow_q)=vh cross=1 td=24n
let nowin_ps = (nwu + nwd) / vdd0 * 1e12
let steer_up_ps = su / vdd0 * 1e12
let steer_dn_ps = sd / vdd0 * 1e12
let b1 = floor(det14 / vdd0 + 0.5)
let b2 = floor(det17 / vdd0 + 0.5)
let b3 = floor(detck / vdd0 + 0.5)
let b4 = floor(detwp / vdd0 + 0.5)
let b5 = floor(det28 / vdd0 + 0.5)
let s1 = floor(sq27 / vdd0 + 0.5)
let l1 = floor(lq27 / vdd0 + 0.5)
let f1 = floor(fq27 / vdd0 + 0.5)
let s2 = floor(sq37 / vdd0 + 0.5)
let l2 = floor(lq37 / vdd0 + 0.5)
let f2 = floor(fq37 / vdd0 + 0.5)
let qdel = (tsq - tref25) * 1e12
echo "nowindow_pulse_ps = $&nowin_ps"
echo "steer_fbfirst300_up_ps = $&steer_up_ps"
echo "steer_fbfirst300_dn_ps = $&steer_dn_ps"
echo "detect_before_slow_edge = $&b1"
echo "detect_after_slow_edge = $&b2"
echo "detect_at_compared_edge = $&b3"
echo "detect_as_window_shuts = $&b4"
echo "detect_after_window_shut = $&b5"
echo "slow_q_after_slow = $&s1"
echo "lag_q_after_slow = $&l1"
echo "far_q_after_slow = $&f1"
echo "slow_q_after_compare = $&s2"
echo "lag_q_after_compare = $&l2"
echo "far_q_after_compare = $&f2"
echo "refd_to_flags_ps = $&qdel"

* ---- harmonic at coincidence: the flops' clocks meet (error of zero UP-DN), both pulses become up -----
let ez = (-z[7] / z[6] - z[0]) * 1e-12
alterparam e = $&ez
reset
tran 5p 30n 0 5p
let vdd0 = v(vdd)[0]
meas tran hu integ v(up) from=22n to=30n
meas tran hd integ v(dn) from=22n to=30n
let harm_up_ps = hu / vdd0 * 1e12
let harm_dn_ps = hd / vdd0 * 1e12
echo "harmonic_up_ps = $&harm_up_ps"
echo "harmonic_dn_ps = $&harm_dn_ps"

* ---- en low: no pulses whatever the error -------------------------------------------------------------
alterparam mode = 0
alterparam e = 300p
alterparam env = 0
reset
tran 5p 20n 0 5p
let vdd0 = v(vdd)[0]
meas tran eu integ v(up) from=1n to=20n
meas tran ed integ v(dn) from=1n to=20n
let en_up_ps = eu / vdd0 * 1e12
let en_dn_ps = ed / vdd0 * 1e12
echo "en_low_up_ps = $&en_up_ps"
echo "en_low_dn_ps = $&en_dn_ps"
.endc
.end
