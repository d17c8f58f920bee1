* cp bench: charge pump and loop filter on the real bias block.
* vctrl is held by a voltage source through 10 Ohm. Prints, at code 10 and 31:
*   up and dn currents at vdd/2 (each held on alone), and their worst mismatch over the
*   compliance 0.3 V to vdd - 0.25 V: the net current with both held on, over their mean
*   (mismatch_held_max_pct compares the two single-held currents instead),
*   the ends of the range around vdd/2 in which the mismatch stays within 2%,
*   the leakage into vctrl with both switches off (charge pump and open preset gate together),
*   the pump's supply power when idle,
*   the net charge of one 100 ps up pulse, of one 100 ps dn pulse and of both together, and the
*   static phase offset the latter gives (code 10 at vctrl 0.4 V, vdd/2, vdd - 0.4 V; code 31
*   at vdd/2),
*   the preset settling time to 1 mV from either end of the compliance,
*   and at the corner's 500 MHz lock point: both currents, (Idn - Iup) / mean, the leakage, and the
*   charge of simultaneous 100 ps pulses at code 9 (offset_ps_c9_lock).
* Inputs are driven by kit inverters from sources with 20 ps edges; the bias is ip/bias.spice.

* 500 MHz lock points, chosen by the corner's supply: tt 1.80 V, ss 1.71 V, ff 1.89 V
.param vlock = {vdd > 1.85 ? 1.00 : (vdd < 1.75 ? 1.15 : 1.02)}
Vlock vlk 0 {vlock}
Rlock vlk 0 1k

* supplies: the pump alone on vddcp so its power reads apart from the bias and drivers
Vdd   vdd   0 {vdd}
Vddcp vddcp 0 {vdd}
Ven   en    0 {vdd}

* bias block; ibias goes into a kit diode as in reg
Xbias vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
xdib ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
Ccas vcas 0 0.5p
Cw_vbp vbp 0 10f $ wire estimate
Cw_vbn vbn 0 10f $ wire estimate
Cw_prev pre_v 0 5f $ wire estimate
Cw_prelo pre_lo 0 5f $ wire estimate
Cw_prehi pre_hi 0 5f $ wire estimate

* up / dn: 20 ps source edges into two kit inverters 4/12 (the detector's output stage)
Vupi upi 0 dc 0 pwl(0 0 1 0)
Vdni dni 0 dc 0 pwl(0 0 1 0)
xu1p up1 upi vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xu1n up1 upi 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xu2p up  up1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xu2n up  up1 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xd1p dn1 dni vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xd1n dn1 dni 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
xd2p dn  dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad='12*0.29' as='12*0.29' pd='2*(12+0.29)' ps='2*(12+0.29)' nf=1 mult=1 m=1
xd2n dn  dn1 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nf=1 mult=1 m=1
Cw_up up 0 5f $ wire estimate: detector to pump
Cw_dn dn 0 5f $ wire estimate: detector to pump

* current code (static register lines)
Vi0 icp0 0 dc 0
Vi1 icp1 0 dc 0
Vi2 icp2 0 dc 0
Vi3 icp3 0 dc 0
Vi4 icp4 0 dc 0

* preset line
Vpre prei 0 dc 0 pwl(0 0 1 0)
xp1p pre1 prei vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xp1n pre1 prei 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1
xp2p preset pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=1 m=1
xp2n preset pre1 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nf=1 mult=1 m=1

* the blocks
Xcp  vddcp 0 up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl cp
* preset select 10 (pre_v): preset1 is the driven line, preset0 a static register bit
Vps0 preset0 0 dc 0
Xlpf vctrl 0 preset0 preset pre_lo pre_v pre_hi vdd lpf
Cw_vctrl vctrl 0 20f $ wire estimate: pump to filter to regulator

* vctrl holder: a source through 10 Ohm, and the bench's release for the preset runs
* (closed while vrel is high)
Vhold hv 0 dc 0.9
Rhold hv hs 10
Srel hs vctrl vrel 0 relsw
Vrel vrel 0 dc 1 pwl(0 1 1 1)
.model relsw sw vt=0.5 vh=0.1 ron=1 roff=1e12

.option method=trap reltol=1e-4

.control
set noaskquit
op
let vddv = v(vdd)
set vlockv = "$&v(vlk)"
let vtop = vddv - 0.05
let vhi = vddv
set vtopv = "$&vtop"
set vhiv = "$&vhi"
let chiv = vddv - 0.25
set chiv = "$&chiv"
setplot const
let vmid = $vhiv / 2
let vlk = $vlockv
let clo = 0.3
let chi = $vhiv - 0.25

* ---------------- DC: currents against vctrl --------------------------------------------
* code 10 = 01010, then code 31 = 11111
alter vi1 dc = $vhiv
alter vi3 dc = $vhiv
foreach code 10 31
  if $code = 31
    alter vi0 dc = $vhiv
    alter vi2 dc = $vhiv
    alter vi4 dc = $vhiv
  end
  * idle: both off, leakage only; the pump's supply power is taken here (short pulses leave the
  * pump in this state almost all the time)
  alter vupi dc = 0
  alter vdni dc = 0
  dc vhold 0.05 $vtopv 0.02
  let il = i(vhold)
  let vc = v(vctrl)
  let pidle = -i(vddcp)*v(vddcp)
  set pl = $curplot
  * up only
  alter vupi dc = $vhiv
  dc vhold 0.05 $vtopv 0.02
  let iu = i(vhold)
  set plu = $curplot
  * up and dn together: the net current is the mismatch itself, with the idle node unloaded
  * (held UP-only or DN-only, the idle follower would carry the whole pump current)
  alter vdni dc = $vhiv
  dc vhold 0.05 $vtopv 0.02
  let ib = i(vhold)
  set plb = $curplot
  alter vupi dc = 0
  * dn only
  dc vhold 0.05 $vtopv 0.02
  let id = -i(vhold)
  alter vdni dc = 0
  * currents from the pump (leakage removed); mismatch = (up + dn together) / mean, in %
  let il = {$pl}.il
  let iup = {$plu}.iu - il
  let idn = id + il
  let inet = {$plb}.ib - il
  let pw = {$pl}.pidle
  let mm = 200 * inet / (iup + idn)
  let mms = 200 * (iup - idn) / (iup + idn)
  let vcv = {$pl}.vc
  * values at vdd/2, worst mismatch over the compliance, range where |mm| <= 2%
  let n = length(vcv)
  let k = 0
  let kmid = 0
  let klock = 0
  let mmax = 0
  let msmax = 0
  let lmax = 0
  while k < n
    if vcv[k] < vmid
      let kmid = k
    end
    if vcv[k] < vlk + 0.01
      let klock = k
    end
    if vcv[k] >= clo
      if vcv[k] <= chi
        if abs(mm[k]) > mmax
          let mmax = abs(mm[k])
        end
        if abs(mms[k]) > msmax
          let msmax = abs(mms[k])
        end
        if abs(il[k]) > lmax
          let lmax = abs(il[k])
        end
      end
    end
    let k = k + 1
  end
  let k = kmid
  let lo = vcv[kmid]
  while k >= 0
    if abs(mm[k]) <= 2
      let lo = vcv[k]
    else
      break
    end
    let k = k - 1
  end
  let k = kmid
  let hi = vcv[kmid]
  while k < n
    if abs(mm[k]) <= 2
      let hi = vcv[k]
    else
      break
    end
    let k = k + 1
  end
  let iupm = iup[kmid] * 1e6
  let idnm = idn[kmid] * 1e6
  let mmm = mm[kmid]
  let k = 0
  while k < n
    if vcv[k] < clo + 0.005
      let iuplo = iup[k] * 1e6
      let idnlo = idn[k] * 1e6
    end
    if vcv[k] < chi + 0.005
      let iuphi = iup[k] * 1e6
      let idnhi = idn[k] * 1e6
    end
    let k = k + 1
  end
  let lna = lmax * 1e9
  let puw = pw[kmid] * 1e6
  echo i_up_ua_c$code = $&iupm
  echo i_dn_ua_c$code = $&idnm
  echo mismatch_mid_pct_c$code = $&mmm
  echo i_up_ua_c{$code}_0v30 = $&iuplo
  echo i_dn_ua_c{$code}_0v30 = $&idnlo
  echo i_up_ua_c{$code}_top = $&iuphi
  echo i_dn_ua_c{$code}_top = $&idnhi
  echo mismatch_max_pct_c$code = $&mmax
  echo mismatch_held_max_pct_c$code = $&msmax
  echo compliance_lo_v_c$code = $&lo
  echo compliance_hi_v_c$code = $&hi
  echo leak_max_na_c$code = $&lna
  echo power_uw_c$code = $&puw
  * at the corner's lock point: currents, (Idn - Iup) / mean, leakage
  let iupl = iup[klock] * 1e6
  let idnl = idn[klock] * 1e6
  let mml = 200 * (idn[klock] - iup[klock]) / (iup[klock] + idn[klock])
  let lnl = il[klock] * 1e9
  let vcl = vcv[klock]
  echo vctrl_lock_v = $&vcl
  echo i_up_ua_c{$code}_lock = $&iupl
  echo i_dn_ua_c{$code}_lock = $&idnl
  echo mismatch_lock_pct_c$code = $&mml
  echo leak_lock_na_c$code = $&lnl
  print vcv mm mms iup idn > mm_c{$code}.txt
end

* ---------------- transient: charge of single 100 ps pulses --------------------------------
* up at 5 ns, dn at 25 ns, both at 45 ns, nothing from 65 ns to 85 ns (the idle baseline).
* Source pulses are 100 ps wide at half swing (80 ps flat, 20 ps edges); the width reaching the
* pump's pins is printed too. Code 10 at vctrl = 0.4 V, vdd/2 and vdd - 0.4 V; code 31 at vdd/2.
* q_both is the net charge of simultaneous UP and DN pulses (the locked loop's case);
* offset_ps = q_both / icp is the static phase offset it gives.
alter vi0 dc = 0
alter vi2 dc = 0
alter vi4 dc = 0
let vm = $vhiv / 2
set vmv = "$&vm"
let vlo = 0.4
let vhq = $vhiv - 0.4
set vhqv = "$&vhq"
alter @vupi[pwl] = [ 0 0 5n 0 5.02n $vhiv 5.1n $vhiv 5.12n 0 45n 0 45.02n $vhiv 45.1n $vhiv 45.12n 0 ]
alter @vdni[pwl] = [ 0 0 25n 0 25.02n $vhiv 25.1n $vhiv 25.12n 0 45n 0 45.02n $vhiv 45.1n $vhiv 45.12n 0 ]
foreach run 1 2 3 4 5
  if $run = 1
    set nm = c10_mid
    alter vhold dc = $vmv
  end
  if $run = 2
    set nm = c10_0v40
    alter vhold dc = 0.4
  end
  if $run = 3
    set nm = c10_top
    alter vhold dc = $vhqv
  end
  if $run = 4
    set nm = c31_mid
    alter vhold dc = $vmv
    alter vi0 dc = $vhiv
    alter vi2 dc = $vhiv
    alter vi4 dc = $vhiv
  end
  if $run = 5
    set nm = c9_lock
    alter vhold dc = $vlockv
    alter vi0 dc = $vhiv
    alter vi1 dc = 0
    alter vi2 dc = 0
    alter vi3 dc = $vhiv
    alter vi4 dc = 0
  end
  tran 2p 85n 0 5p
  meas tran w_up when v(up)=$vmv rise=1 td=4n
  meas tran w_up2 when v(up)=$vmv fall=1 td=4n
  meas tran w_dn when v(dn)=$vmv rise=1 td=24n
  meas tran w_dn2 when v(dn)=$vmv fall=1 td=24n
  meas tran qu integ i(vhold) from=3n to=23n
  meas tran qd integ i(vhold) from=23n to=43n
  meas tran qb integ i(vhold) from=43n to=63n
  meas tran qi integ i(vhold) from=63n to=83n
  meas tran ihold avg i(vhold) from=63n to=83n
  meas tran vxmin min v(xcp.vx) from=3n to=83n
  meas tran vxmax max v(xcp.vx) from=3n to=83n
  meas tran vpmin min v(xcp.vp) from=3n to=83n
  meas tran vpmax max v(xcp.vp) from=3n to=83n
  let wup = (w_up2 - w_up) * 1e12
  let wdn = (w_dn2 - w_dn) * 1e12
  let qupf = (qu - qi) * 1e15
  let qdnf = -(qd - qi) * 1e15
  let qbf = (qb - qi) * 1e15
  let qif = qi * 1e15
  let icpe = (qupf + qdnf) / 2 / 100
  let offs = qbf / icpe
  let dvx = (vxmax - vxmin) * 1e3
  let dvp = (vpmax - vpmin) * 1e3
  echo width_up_ps_$nm = $&wup
  echo width_dn_ps_$nm = $&wdn
  echo q_up_fc_$nm = $&qupf
  echo q_dn_fc_$nm = $&qdnf
  echo q_both_fc_$nm = $&qbf
  echo offset_ps_$nm = $&offs
  echo q_idle_fc_$nm = $&qif
  echo vx_pp_mv_$nm = $&dvx
  echo vp_pp_mv_$nm = $&dvp
end
alter vi0 dc = 0
alter vi1 dc = $vhiv
alter vi2 dc = 0
alter vi4 dc = 0

* ---------------- preset: vctrl released at 1 ns, preset rises at 2 ns -----------------------
* from each end of the compliance; settle_ns = last time |vctrl - pre_v| > 1 mV, less the
* preset edge (50% of vdd at the lpf pin)
alter @vupi[pwl] = [ 0 0 1 0 ]
alter @vdni[pwl] = [ 0 0 1 0 ]
alter @vrel[pwl] = [ 0 1 1n 1 1.02n 0 ]
alter @vpre[pwl] = [ 0 0 2n 0 2.02n $vhiv ]
set nst = 0
foreach vstart 0.3 $chiv
  alter vhold dc = $vstart
  tran 10p 100n 0 20p
  let err = abs(v(vctrl) - v(pre_v))
  meas tran tpre when v(preset)=$vmv rise=1
  meas tran tset when err=1m fall=last
  meas tran pv find v(pre_v) at=99n
  meas tran errend find err at=99n
  let st = (tset - tpre) * 1e9
  let erm = errend * 1e3
  echo settle_ns_from_$vstart = $&st
  echo err_end_mv_from_$vstart = $&erm
  echo pre_v_v_from_$vstart = $&pv
  set st$nst = "$&st"
  let nst = $nst + 1
  set nst = "$&nst"
end
let sa = $st0
let sb = $st1
let smax = sa
if sb > sa
  let smax = sb
end
echo settle_ns = $&smax
.endc
.end
