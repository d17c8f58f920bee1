* Detector into pump bench

.include ip/bias.spice
.include ip/reg.spice
.include ip/lpf.spice
.include ip/refbuf.spice
.include ip/mux_in.spice
.include ip/inv.spice
.include ip/pd.spice

* 500 MHz lock points, chosen by the corner's supply (tt 1.80 V, ss 1.71 V, ff 1.89 V). tt and ss are
* the line bench's vctrl_500_b0_v (1.02, 1.15 V). ff 1.00 V is an estimate: that line reaches 500 MHz
* at ff in band 1 at 1.14 V, and a sped-up line in band 0 at 0.88 V. Refresh them when the line changes.
.param vlock = {vdd > 1.85 ? 1.00 : (vdd < 1.75 ? 1.15 : 1.02)}

* first guess of the A-path skew of the bench's muxes at equal pin times; the first pass measures
* it, and the error itself is measured at A in every window
.param askew = {vdd > 1.85 ? -40 : (vdd < 1.75 ? 2 : -46)}
Vaskew askew 0 {askew}
Raskew askew 0 1k

* the kit's mismatch switch, read by the sweep: a mismatch sample is judged on its offset alone
Vmismatch mismatch 0 {MC_MM_SWITCH}
Rmismatch mismatch 0 1k

* icp code 9 (43 uA at tt): the N = 10, 500 MHz setting
.param c0 = 1
.param c1 = 0
.param c2 = 0
.param c3 = 1
.param c4 = 0

* supplies and enables
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Cw_en en 0 5f

* bias, regulator and filter as in the IP
Xbias vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Xreg vdd 0 vctrl vcas ibias vreg reg
Vpre prs 0 0
Rpre0 prs preset0 1k
Rpre1 prs preset1 1k
Xlpf vctrl 0 preset0 preset1 pre_lo pre_v pre_hi vdd lpf
Cw_vbn vbn 0 10f
Cw_vbp vbp 0 5f
Cw_ibias ibias 0 3f
Cw_vcas vcas 0 3f
Cw_pre_lo pre_lo 0 3f
Cw_pre_v pre_v 0 3f
Cw_pre_hi pre_hi 0 3f
Cw_preset0 preset0 0 2f
Cw_preset1 preset1 0 2f
Cw_vreg vreg 0 20f

* ring's mean draw on vreg while it runs at 500 MHz: ten bias units from vbn
XLR vreg vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nf=1 mult=10 m=10

* hold vctrl at the lock point; the net charge into vctrl is read from this source
Vhold hold 0 {vlock}
Rhold hold vctrl 10
Cw_vctrl vctrl 0 20f

* reference: pad source through 50 Ohm with 200 ps edges into the reference buffer
Vref refs 0 0
Rref refs ref_in 50
Cw_ref_in ref_in 0 20f
Xrefbuf vdd 0 ref_in ref_clk refd refbuf
Cw_ref_clk ref_clk 0 50f
Cw_refd refd 0 6f
* divider's refd input
Cdivn_refd refd 0 3f

* fb: a source of fb's polarity through 1 kOhm, an invl to T, the ring's own inv to fb
Vfb fbs 0 0
Rfb fbs fbi 1k
Cw_fbi fbi 0 2f
XTB vreg 0 fbi T invl
Cw_T T 0 2f
XINV vreg 0 T fb inv
Cw_fb fb 0 3f
* fb level shifter into the divider, fed true and complement as in the IP
XLSF vdd vreg 0 fb T fbv ls
Cw_fbv fbv 0 3f
Cdivn_fbv fbv 0 3f

* the ring's mux: one copy for each path, each input loaded once as in the IP; the reference's
* copy takes the window as its en_ref, which clears its hand-back latch between windows
XMR vreg 0 refd 0 win 0 Ar mux_in
XMF vreg 0 0 fb 0 vdd Af mux_in
XSR1 vreg 0 vbn Ar sr1 stg
XSR2 vreg 0 vbn Ar sr2 stg
XSF1 vreg 0 vbn Af sf1 stg
XSF2 vreg 0 vbn Af sf2 stg
Cw_Ar Ar 0 2f
Cw_Af Af 0 2f
Cw_sr1 sr1 0 2f
Cw_sr2 sr2 0 2f
Cw_sf1 sf1 0 2f
Cw_sf2 sf2 0 2f

* window from the divider: a source through 200 Ohm
Vwin wins 0 0
Rwin wins win 200
Cw_win win 0 5f

* detector and pump
Vcp cps 0 {vdd}
Rcp cps cp_en 1k
Cw_cp_en cp_en 0 2f
Xpd vdd vreg 0 refd fb win cp_en up dn slow_q lag_q far_q pd
Cw_up up 0 3f
Cw_dn dn 0 3f
Cw_slow_q slow_q 0 5f
Cw_lag_q lag_q 0 5f
Cw_far_q far_q 0 5f
Vi0 icp0 0 {c0*vdd}
Vi1 icp1 0 {c1*vdd}
Vi2 icp2 0 {c2*vdd}
Vi3 icp3 0 {c3*vdd}
Vi4 icp4 0 {c4*vdd}
Xcp vdd 0 up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl cp

.option method=trap klu

.control
set noaskquit

* read the corner's settings at the operating point
op
echo "vctrl_v = $&v(vctrl)"
echo "vreg_v = $&v(vreg)"
echo "vbn_v = $&v(vbn)"
set vdds = "$&v(vdd)"
set vregs = "$&v(vreg)"
set askews = "$&v(askew)"
set mismatchs = "$&v(mismatch)"

* save only what the windows measure
save v(ar) v(af) v(up) v(dn) i(vhold)

* keep the bench's vectors in the const plot, which every later plot sees
setplot const
let vddv = $vdds
let vregv = $vregs
let askewv = $askews
let mismatch = $mismatchs

* find the A-path skew and a first estimate of the crossing with three windows, then sweep the
* error at A through the crossing in the same transient: fine steps within 18 ps of the estimate,
* with windows 28 ps below it and 64 ps either side for the gain. A mismatch sample is judged on
* its offset alone, so its sweep leaves those out and takes one 28 ps above the estimate instead,
* since the estimate mostly falls 1-10 ps short of the crossing. Each window's charge depends on
* the windows before it (doc/notes/pdcp-window-history.md), so the windows 2 and 6 ps from the
* estimate come after at least five others, in small steps. A mismatch sample can put the
* crossing beyond the sweep, so a third pass extends it on the side short of windows, and a fourth
* sweeps finely about the crossing that the third pass brackets or that the sweep finds far from
* its nearest windows.
let tref = 12n
let t0 = 3n
let dhalf = 1n
let tedge = 40p
let shift = askewv
let centre = 0

* make every counter here: a vector first made after a tran lives in that tran's plot and is gone
* after the next one
let qside = 0.1
let extend = 0
let passes = 2
let nup = 0
let ndn = 0
let qfirst = 0
let qlast = 0
let rising = 1
let efirst = 0
let elast = 0
let eedge = 0
let qedge = 0
let found = 0
let crossing = 0
let near = 0
let nearup = 0
let neardn = 0
let dnfar = 0
let upfar = 0
let sweepe = vector(16)
let sweepq = vector(16)
let skewfix = 0
let skew = 0
let nsw = 0
let kfirst = 1
let pass = 0
while pass < passes
  if pass = 0
    let targets = vector(3)
    compose targets values 0 0 (-40)
    if mismatch > 0
      let sweep = vector(9)
      compose sweep values (-18) (-11) (-6) (-2) 2 6 11 18 28
    else
      let sweep = vector(11)
      compose sweep values (-64) (-28) (-18) (-11) (-6) (-2) 2 6 11 18 64
    end
    let nsweep = length(sweep)
    let tpause = t0 + 2 * tref + 5.6n
    let tstop = t0 + (nsweep + 2) * tref + 6n
  end
  if pass = 1
    let targets = vector(nsweep + 3)
    let targets[0] = 0
    let targets[1] = 0
    let targets[2] = -40
    let k = 0
    while k < nsweep
      let targets[k + 3] = sweep[k] + centre + skewfix
      let k = k + 1
    end
  end
  if pass = 2
    let targets = vector(7)
    compose targets values 64 84 104 128 154 184 220
    let targets = centre + extend * targets
  end
  if pass = 3
    let targets = vector(9)
    compose targets values 0 (-20) (-12) (-6) (-2) 2 6 12 20
    let targets = targets + crossing
  end
  let nw = length(targets)
  let tend = t0 + nw * tref
  if pass = 0
    let tend = tpause
  end

  * build the reference: rising edges at t0 + k tref, 200 ps edges, high for 2.5 ns
  let pr = vector(8 * nw + 2)
  let n = 0
  let k = 0
  while k < nw
    let tk = t0 + k * tref
    let pr[n] = tk
    let pr[n + 1] = 0
    let pr[n + 2] = tk + 200p
    let pr[n + 3] = vddv
    let pr[n + 4] = tk + 2.5n
    let pr[n + 5] = vddv
    let pr[n + 6] = tk + 2.5n + 200p
    let pr[n + 7] = 0
    let n = n + 8
    let k = k + 1
  end
  let pr[n] = tend
  let pr[n + 1] = 0
  alter @vref[pwl] = pr

  * build fb: three periods of 2 ns a window, the compared rise at the reference's mid-edge plus
  * the target and the skew
  let sk = vector(nw)
  let pf = vector(40 * nw + 4)
  let pf[0] = 0
  let pf[1] = vddv
  let n = 2
  let k = 0
  while k < nw
    let sk[k] = t0 + k * tref + 100p + shift * 1e-12 + targets[k] * 1e-12
    let j = 2
    while j >= 0
      let tfall = sk[k] - dhalf - 2 * dhalf * j
      if tfall > 0.3n
        let pf[n] = tfall - tedge / 2
        let pf[n + 1] = vddv
        let pf[n + 2] = tfall + tedge / 2
        let pf[n + 3] = 0
        let pf[n + 4] = tfall + dhalf - tedge / 2
        let pf[n + 5] = 0
        let pf[n + 6] = tfall + dhalf + tedge / 2
        let pf[n + 7] = vddv
        let n = n + 8
      end
      let j = j - 1
    end
    let k = k + 1
  end
  let pf[n] = tend
  let pf[n + 1] = vddv
  let pfu = vector(n + 2)
  let i = 0
  while i < n + 2
    let pfu[i] = pf[i]
    let i = i + 1
  end
  alter @vfb[pwl] = pfu

  * build the window: open 0.5 ns before the compared fb edge, shut as the divider's hand-back
  * does, half a ring period after fb's first fall after the later edge
  let pw = vector(8 * nw + 2)
  let n = 0
  let k = 0
  while k < nw
    let tlate = t0 + k * tref + 100p
    if sk[k] > tlate
      let tlate = sk[k]
    end
    let pw[n] = sk[k] - 0.5n
    let pw[n + 1] = 0
    let pw[n + 2] = sk[k] - 0.5n + 50p
    let pw[n + 3] = vddv
    let pw[n + 4] = tlate + 1.5 * dhalf
    let pw[n + 5] = vddv
    let pw[n + 6] = tlate + 1.5 * dhalf + 50p
    let pw[n + 7] = 0
    let n = n + 8
    let k = k + 1
  end
  let pw[n] = tend
  let pw[n + 1] = 0
  alter @vwin[pwl] = pw

  * run the windows in one transient. The first two passes share one: it stops after the first
  * three windows, whose sources end there, and resumes with the sweep added to them.
  echo "pass $&pass: $&nw windows"
  if pass = 0
    stop when time > $&tpause
    tran 1p $&tstop 0 10p
  end
  if pass = 1
    delete all
    resume
  end
  if pass > 1
    let tstop = t0 + (nw - 1) * tref + 6n
    tran 1p $&tstop 0 10p
  end

  * measure each window: the error at A and the net charge into vctrl over one reference period.
  * Start and end the period while fb, the reference and the window are all still: equal windows
  * whose span ended while the next window's fb toggled read up to 2.5 fC apart.
  let vq = vregv / 2
  let kfirst = 1
  if pass = 1
    shell rm -f pdcp_points.txt
    let nup = 0
    let ndn = 0
    let kfirst = 3
  end
  let k = kfirst
  while k < nw
    let tk = t0 + k * tref
    let ta = tk - 6.5n
    let tb = tk + 5.5n
    let tsa = tk - 1n
    let tsf = sk[k] - 0.6n
    let tar = -1
    let taf = -1
    meas tran tar when v(Ar)=$&vq rise=1 td=$&tsa
    meas tran taf when v(Af)=$&vq rise=1 td=$&tsf
    meas tran qnet integ i(vhold) from=$&ta to=$&tb
    meas tran aup integ v(up) from=$&ta to=$&tb
    meas tran adn integ v(dn) from=$&ta to=$&tb
    if tar < 0
      echo "error: no reference edge at A in window $&k"
      quit 1
    end
    if taf < 0
      echo "error: no fb edge at A in window $&k"
      quit 1
    end
    let e = (taf - tar) * 1e12
    let q = qnet * 1e15
    let wup = aup / vddv * 1e12
    let wdn = adn / vddv * 1e12
    echo "window $&k error_ps $&e charge_fc $&q up_ps $&wup dn_ps $&wdn"
    if pass = 1
      let sweepe[k - 2] = e
      let sweepq[k - 2] = q
    end
    if pass > 0
      echo "$&e $&q" >> pdcp_points.txt
      if q > qside
        let nup = nup + 1
      end
      if q < 0 - qside
        let ndn = ndn + 1
      end
      if k = kfirst
        let qfirst = q
        let efirst = e
      end
      let qlast = q
      let elast = e
    end
    if pass = 2
      if found = 0
        if q * qedge < 0
          let crossing = eedge - qedge * (e - eedge) / (q - qedge)
          let found = 1
        else
          let eedge = e
          let qedge = q
        end
      end
    end
    if pass = 0
      if k = 1
        let e0 = e
        let q0 = q
      else
        let e1 = e
        let q1 = q
      end
    end
    let k = k + 1
  end

  * take the skew out, and centre the sweep on the crossing the first windows point to
  if pass = 0
    let skewfix = 0 - e0
    let centre = 0
    if q0 > q1
      let centre = e0 - q0 * (e1 - e0) / (q1 - q0)
    end
    if centre > 200
      let centre = 200
    end
    if centre < -200
      let centre = -200
    end
    let skew = shift + skewfix
    echo "skew_ps = $&skew"
    echo "sweep_centre_ps = $&centre"
  end

  * sweep finely about the crossing that the third pass bracketed
  if pass = 2
    if found = 1
      let passes = 4
      echo "crossing_estimate_ps = $&crossing"
    end
  end

  * find the sweep's crossing and the second-nearest window of net charge on each side of it, and
  * sweep finely about it when either lies more than 25 ps away; with no crossing in the sweep,
  * extend the sweep towards the side that lacks two windows of net charge
  if pass = 1
    let shift = shift + skewfix
    let nsw = nsweep + 1
    let rising = 1
    if qlast < qfirst
      let rising = -1
    end
    let found = 0
    let k = 2
    while k < nsw
      if found = 0
        if rising * sweepq[k] > 0
          if rising * sweepq[k - 1] <= 0
            let crossing = sweepe[k - 1] - sweepq[k - 1] * (sweepe[k] - sweepe[k - 1]) / (sweepq[k] - sweepq[k - 1])
            let found = 1
          end
        end
      end
      let k = k + 1
    end
    if found = 1
      let nearup = 0
      let neardn = 0
      let dnfar = crossing - 1000
      let upfar = crossing + 1000
      let k = 1
      while k < nsw
        if rising * sweepq[k] < 0 - qside
          if sweepe[k] < crossing
            if neardn > 0
              let dnfar = near
            end
            let near = sweepe[k]
            let neardn = neardn + 1
          end
        end
        if rising * sweepq[k] > qside
          if sweepe[k] > crossing
            if nearup = 1
              let upfar = sweepe[k]
            end
            let nearup = nearup + 1
          end
        end
        let k = k + 1
      end
      echo "pass 1 crossing at $&crossing ps"
      if crossing - dnfar > 25
        let passes = 4
      end
      if upfar - crossing > 25
        let passes = 4
      end
      if passes = 4
        echo "the sweep's windows lie far from the crossing: sweeping finely about it"
        let pass = 2
      end
    else
      if nup < 2
        let extend = rising
      end
      if ndn < 2
        let extend = 0 - rising
      end
      if nup < 2
        if ndn < 2
          let extend = 0
        end
      end
      if extend <> 0
        let passes = 3
        echo "pass 1 found $&nup windows of net UP and $&ndn of net DN"
      end
      if extend > 0
        echo "sweeping on above the crossing estimate"
        let eedge = elast
        let qedge = qlast
      end
      if extend < 0
        echo "sweeping on below the crossing estimate"
        let eedge = efirst
        let qedge = qfirst
      end
    end
  end

  let pass = pass + 1
end
.endc
.end
