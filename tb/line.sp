line bench: the free-running ring of the IP on its regulator, bias and loop filter
* A -> vcdl -> tap -> mux_tap -> T -> inv -> fb -> mux_in on the real regulator and bias, with the
* osc level shifter and the loads the IP puts on e1, fb and osc. en_fb high, en_ref low, refd low.
* vctrl is driven through 1 kOhm onto the real loop filter (its preset switches open), from
* vdd - 0.25 V down in 0.1 V steps in every band, until vreg falls below the working span. Then
* the bench's resistor opens and the filter's own preset select sets vctrl to pre_lo, pre_v and
* pre_hi from the bias block, in every band.
* First the level shifter's floor: the lowest vreg at which an ls follows a 500 MHz square wave
* (0 to vreg, 50 ps edges through 1 kOhm) with full swing, by bisection between 0.3 and 1.3 V;
* vreg_floor_v = that floor + 50 mV. A bisection that never passes or never fails has found no
* floor, and the bench stops with an error. Levels are read at fixed times, so no measure fails.
* The ring's period comes from counting rising crossings of T (vreg/2) after 3 ns. A point that
* reads fewer than three crossings is a stopped ring: every point the sweep takes is inside the
* span or the first one below it (kept for the interpolation), so a stopped ring anywhere stops
* the bench with an error and no figures.
* Prints: ls_floor_v, vreg_floor_v, vreg_top_v, vctrl_lo_v, vctrl_hi_v, per band f at both ends
* (f_bK_lo_mhz, f_bK_hi_mhz), fmin_mhz (slowest band at the bottom of the span), fmax_mhz (fastest
* band at the top), overlap_min_pct ((top of the slower band - bottom of the faster) / bottom of the
* faster x 100, least over adjacent bands), kd_bK_ns_per_v (|dD/dvctrl|, D = half the period, at
* 500 MHz if the band reaches it over the span, else at the middle of the span; a chord over one
* 0.1 V step), vctrl_500_bK_v (the vctrl at which band K runs at 500 MHz, linear between grid
* points, for each band that reaches it inside the span), pre_lo_v, pre_v_v, pre_hi_v and
* f_bK_pre_lo_mhz, f_bK_pre_v_mhz, f_bK_pre_hi_mhz, and preset_cover_mhz: the least of the room of
* band 3's f(pre_lo) below 250 MHz, of band 0's f(pre_hi) above 500 MHz and of each pair of
* neighbours' overlap (f_b(K+1)_pre_hi - f_bK_pre_lo); it is negative when the bands' intervals
* [f(pre_lo), f(pre_hi)] leave a gap in 250-500 MHz.
* Last, the band steps the logic makes with the ring running (10, 01, 00, 01, 10, 11, 10, every 50 ns,
* vctrl at pre_v): band_change_restart_ns is the longest time from a change to the rising edge of T
* from which every period of its 50 ns lies within 5% of the new band's own (the mean of its last
* three). A change that leaves fewer than five rising edges reads 1000 ns.
* Band K: band1 band0 = K, ports tap1, tap3, tap5, tap9 = 1, 3, 5, 9 stages (ip/vcdl.spice).

.include ip/mux_in.spice
.include ip/vcdl.spice
.include ip/mux_tap.spice
.include ip/inv.spice
.include ip/lpf.spice

.param vc=1.2 bs0=0 bs1=0 enfb=0 vrf=1.0 rc=1k p0=0 p1=0 bc=0 fdel=0.5n

Vdd vdd 0 {vdd}
* bias on, as in the IP
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
* vctrl from the bench through 1 kOhm onto the loop filter, or from the filter's preset select
Vc vcs 0 {vc}
Rc vcs vctrl {rc}
Vp0 p0s 0 {p0*vdd}
Rp0 p0s preset0 200
Vp1 p1s 0 {p1*vdd}
Rp1 p1s preset1 200
Xlpf vctrl 0 preset0 preset1 pre_lo pre_v pre_hi vdd lpf
Cw_pre_lo pre_lo 0 3f $ wire estimate: bias to lpf
Cw_pre_v pre_v 0 3f $ wire estimate: bias to lpf
Cw_pre_hi pre_hi 0 3f $ wire estimate: bias to lpf
Xreg vdd 0 vctrl vcas ibias vreg reg

* controls: en_fb rises at 0.5 ns (the ring starts from the parked state), en_ref and refd low
Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {enfb*vdd})
Rfb enfbs en_fb 1k
Rer en_ref 0 1k
Rrd refd 0 1k
Vb0 b0s 0 {bs0*vdd}
Vb0c b0c b0s pwl(0 0 50n 0 50.05n {bc*vdd} 100n {bc*vdd} 100.05n 0 150n 0 150.05n {bc*vdd}
+ 200n {bc*vdd} 200.05n 0 250n 0 250.05n {bc*vdd} 300n {bc*vdd} 300.05n 0)
Rb0 b0c band0 1k
Vb1 b1s 0 {bs1*vdd}
Vb1c b1c b1s pwl(0 {bc*vdd} 50n {bc*vdd} 50.05n 0 200n 0 200.05n {bc*vdd})
Rb1 b1c band1 1k

* the ring
Xmuxin  vreg 0 refd fb en_ref en_fb A mux_in
Xline   vreg 0 vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl
Xmuxtap vreg 0 tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv    vreg 0 T fb inv
Xls_osc vdd vreg 0 T Tb osc ls
* the IP's other loads on the ring: e1 and fb level shifters, the pd's replica NAND on fb
Xe1b    vreg 0 e1 e1b invl
Xls_e1  vdd vreg 0 e1 e1b e1v ls
Xls_fb  vdd vreg 0 fb T fbv ls
Xpdrep  vreg 0 fb vreg pdr nand2l
* osc: divn's first flop and obuf's first inverter; e1v, fbv: divn inputs
Cosc osc 0 10f
Ce1v e1v 0 3f
Cfbv fbv 0 3f
Cw_A    A    0 1f $ wire estimate: mux_in to vcdl
Cw_T    T    0 2f $ wire estimate: mux_tap to inv and ls_osc
Cw_Tb   Tb   0 2f $ wire estimate: mux_tap to ls_osc
Cw_fb   fb   0 3f $ wire estimate: inv to mux_in, pd and ls_fb
Cw_e1b  e1b  0 1f $ wire estimate

* floor test: one ls on its own supply vrf
Vrf vrf 0 {vrf}
Vfi fis 0 pulse(0 {vrf} {fdel} 50p 50p 0.95n 2n)
Vfib fibs 0 pulse({vrf} 0 {fdel} 50p 50p 0.95n 2n)
Rfi fis fin 1k
Rfib fibs finb 1k
Xlsf vdd vrf 0 fin finb fout ls
Cfo fout 0 10f

.option method=trap
.control
* Scalars live in shell variables (set), arrays in the const plot: every run's plot is destroyed.
* Every measure is preset to a sentinel in the run's own plot, so a failed one never passes.
op
let x = v(vdd)
set vdd0 = "$&x"
let x = v(vdd) - 0.25
set vhi = "$&x"
let x = v(pre_lo)
set prelo = "$&x"
let x = v(pre_v)
set prev = "$&x"
let x = v(pre_hi)
set prehi = "$&x"
echo "pre_lo_v = $prelo"
echo "pre_v_v = $prev"
echo "pre_hi_v = $prehi"
destroy all

* ---- level shifter floor by bisection between 0.3 and 1.3 V (ring parked)
alterparam enfb=0
set lo = 0.3
set hi = 1.3
set npass = 0
set nfail = 0
foreach it 1 2 3 4 5 6 7 8
  let x = ($lo + $hi)/2
  set mid = "$&x"
  alterparam vrf = $mid
  reset
  tran 5p 6.5n
  let vomax = 0
  let vomin = 2
  let vh = $vdd0/2
  meas tran vb1 find v(fout) at=2.5n
  meas tran va1 find v(fout) at=2.93n
  meas tran vb2 find v(fout) at=3.5n
  meas tran va2 find v(fout) at=3.93n
  meas tran vomax max v(fout) from=4n to=6.5n
  meas tran vomin min v(fout) from=4n to=6.5n
  let ok = (vb1 lt vh) and (va1 gt vh) and (vb2 gt vh) and (va2 lt vh) and (vomax gt 0.9*$vdd0) and (vomin lt 0.1*$vdd0)
  if ok
    set hi = $mid
    let x = $npass + 1
    set npass = "$&x"
  else
    set lo = $mid
    let x = $nfail + 1
    set nfail = "$&x"
  end
  echo "floor step $it vrf $mid pass $&ok"
  destroy all
end
if ($npass = 0) or ($nfail = 0)
  echo "line bench failed: the level shifter's floor bisection never converged ($npass passes, $nfail fails between 0.3 and 1.3 V)"
  quit 1
end
let x = $hi
echo "ls_floor_v = $&x"
let x = $hi + 0.05
set vfloor = "$&x"
echo "vreg_floor_v = $vfloor"

* ---- ring sweeps: vctrl = vhi - 0.1 i per band, from the top down to 0.3 V or until vreg is
* below the span (that point is kept for the interpolation). f from the rising crossings of T (vreg/2)
* after 3 ns (the first to the last over their count, each crossing interpolated between time
* points). Each run's length and largest time step follow the period found at the point before:
* 3 ns and four periods (at most 100 ns), 50 steps a period (10-200 ps); the first point of a band
* runs 20 ns at 20 ps.
setplot const
let vcg = 0*vector(14)
let fg = 0*vector(56)
let vrg = 0*vector(56)
let nb = 0*vector(4)
alterparam enfb=1
alterparam vrf=1.0

* Park the floor test's pulse for the sweeps and the band changes: its 50 ps edges, every
* nanosecond, cut the time step without touching the ring.
alterparam fdel=1
set dead = 0
foreach b 0 1 2 3
  let x = $b - 2*floor($b/2)
  alterparam bs0 = $&x
  let x = floor($b/2)
  alterparam bs1 = $&x
  set go = 1
  set tstop = 20n
  set tstep = 20p
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    if $go
      let x = $vhi - 0.1*$i
      set vci = "$&x"
      alterparam vc = $vci
      set again = 1
      foreach try 1 2
        if $again = 1
          reset
          tran $tstep $tstop
          let vh = v(vreg)[length(v(vreg))-1]/2
          let n = length(time)
          let nm = n - 1
          let nm2 = n - 2
          let hi = v(t) gt vh
          let r = hi[1,$&nm] * (1 - hi[0,$&nm2])
          let tt1 = time[1,$&nm]
          let tt0 = time[0,$&nm2]
          let v1 = v(t)[1,$&nm]
          let v0 = v(t)[0,$&nm2]
          let tt1 = tt1 - r*(v1 - vh)*(tt1 - tt0)/(r*(v1 - v0) + 1 - r)
          let rr = r * (tt1 gt 3n)
          let nr = mean(rr)*nm
          let tend = time[$&nm]
          let fi = 0
          let t0 = tend/2
          if nr ge 3
            let t0 = vecmin(tt1*rr + 1*(1 - rr))
            let tp = (vecmax(tt1*rr) - t0)/(nr - 1)
            let fi = 1/tp/1e6
            let x = 3n + 4*tp*1.2
            if x gt 100n
              let x = 100n
            end
            set tstop = "$&x"
            let x = tp/50
            if x gt 200p
              let x = 200p
            end
            if x lt 10p
              let x = 10p
            end
            set tstep = "$&x"
          end
          meas tran vrm avg v(vreg) from=$&t0 to=$&tend
          set fi_s = "$&fi"
          set vr_s = "$&vrm"

          * A ring slower than this window allows for runs once more, for 100 ns, before it
          * counts as stopped.
          set again = 0
          if ($fi_s = 0) and ($try = 1)
            set again = 1
            set tstop = 100n
            destroy all
          end
        end
      end
      destroy all
      setplot const
      let k = 14*$b + $i
      let fg[$&k] = $fi_s
      let vrg[$&k] = $vr_s
      let vcg[$i] = $vci
      let nb[$b] = $i + 1
      echo "point band $b vctrl $vci vreg $vr_s f_mhz $fi_s"
      if $fi_s = 0
        echo "stopped ring: band $b vctrl $vci vreg $vr_s"
        set dead = 1
      end
      if ($vr_s lt $vfloor) or ($vci lt 0.35)
        set go = 0
      end
    end
  end
end

if $dead = 1
  echo "line bench failed: the ring stopped at a point of the sweep"
  quit 1
end

* ---- the presets: bench resistor open, the filter's select on pre_lo (01), pre_v (10), pre_hi (11);
* 20 ns at 20 ps in band 0, 13 ns and 20 ps more for each slower band
alterparam rc=1e12

* Run the floor test's pulse again here. Its edges keep these runs' time steps short, and without
* them the slower bands' preset frequencies came up to 0.6% lower (ff, 125 C, 1.71 V).
alterparam fdel=0.5n
setplot const
let fpl = 0*vector(4)
let fph = 0*vector(4)
foreach b 0 1 2 3
  let x = $b - 2*floor($b/2)
  alterparam bs0 = $&x
  let x = floor($b/2)
  alterparam bs1 = $&x
  let x = 20n + 13n*$b
  set pstop = "$&x"
  let x = 20p + 20p*$b
  set pstep = "$&x"
  foreach k 1 2 3
    let x = $k - 2*floor($k/2)
    alterparam p0 = $&x
    let x = floor($k/2)
    alterparam p1 = $&x
    reset
    tran $pstep $pstop
    let vh = v(vreg)[length(v(vreg))-1]/2
    let n = length(time)
    let nm = n - 1
    let nm2 = n - 2
    let hi = v(t) gt vh
    let r = hi[1,$&nm] * (1 - hi[0,$&nm2])
    let tt1 = time[1,$&nm]
    let tt0 = time[0,$&nm2]
    let v1 = v(t)[1,$&nm]
    let v0 = v(t)[0,$&nm2]
    let tt1 = tt1 - r*(v1 - vh)*(tt1 - tt0)/(r*(v1 - v0) + 1 - r)
    let rr = r * (tt1 gt 3n)
    let nr = mean(rr)*nm
    let fi = 0
    if nr ge 3
      let t0 = vecmin(tt1*rr + 1*(1 - rr))
      let tp = (vecmax(tt1*rr) - t0)/(nr - 1)
      let fi = 1/tp/1e6
    end
    meas tran vcm avg v(vctrl) from=3n to=$pstop
    meas tran vrm avg v(vreg) from=3n to=$pstop
    set fi_s = "$&fi"
    set vc_s = "$&vcm"
    set vr_s = "$&vrm"
    destroy all
    if $k = 1
      set pn = lo
    end
    if $k = 2
      set pn = v
    end
    if $k = 3
      set pn = hi
    end
    echo "preset band $b pre_$pn vctrl $vc_s vreg $vr_s f_mhz $fi_s"
    echo "f_b{$b}_pre_{$pn}_mhz = $fi_s"
    setplot const
    if $k = 1
      let fpl[$b] = $fi_s
    end
    if $k = 3
      let fph[$b] = $fi_s
    end
    if $fi_s = 0
      echo "stopped ring: band $b at pre_$pn"
      set dead = 1
    end
  end
end
if $dead = 1
  echo "line bench failed: the ring stopped at a preset"
  quit 1
end

* ---- preset cover: band 3 must reach 250 MHz at pre_lo, band 0 500 MHz at pre_hi, and each band's
* f(pre_hi) must reach its faster neighbour's f(pre_lo)
setplot const
let pc = 250 - fpl[3]
echo "preset_room_low_mhz = $&pc"
let x = fph[0] - 500
echo "preset_room_high_mhz = $&x"
if x lt pc
  let pc = x
end
foreach b 0 1 2
  let bp = $b + 1
  let x = fph[$&bp] - fpl[$b]
  echo "preset_overlap_b{$b}_mhz = $&x"
  if x lt pc
    let pc = x
  end
end
echo "preset_cover_mhz = $&pc"

* ---- band changes with the ring running, vctrl at pre_v: bands 10, 01, 00, 01, 10, 11, 10 for 50 ns each
alterparam p0 = 0
alterparam p1 = 1
alterparam bs0 = 0
alterparam bs1 = 0
alterparam bc = 1
alterparam fdel=1
reset

* Step at most 15 ps: at 20 ps ngspice stopped on a band step's breakpoint (time step too small).
tran 15p 350n
let vh = v(vreg)[length(v(vreg))-1]/2
let n = length(time)
let nm = n - 1
let nm2 = n - 2
let hi = v(t) gt vh
let r = hi[1,$&nm] * (1 - hi[0,$&nm2])
let tt1 = time[1,$&nm]
let tt0 = time[0,$&nm2]
let v1 = v(t)[1,$&nm]
let v0 = v(t)[0,$&nm2]
let tt1 = tt1 - r*(v1 - vh)*(tt1 - tt0)/(r*(v1 - v0) + 1 - r)
let worst = 0
foreach c 1 2 3 4 5 6
  * collect the rising edges of T in the change's 50 ns
  let tc = 50n*$c
  let te = tc + 50n
  let tk = 0*vector(100)
  let m = 0
  let x = tc
  let more = 1
  while more
    let sel = r*(tt1 gt x)*(tt1 le te)
    let more = 0
    if vecmax(sel) gt 0
      let x = vecmin(tt1*sel + 1*(1 - sel))
      let tk[$&m] = x
      let m = m + 1
      let more = m lt 100
    end
  end

  * restart: the edge after the last period more than 5% off the last three periods' mean
  let rs = 1000
  let fn = 0
  if m ge 5
    let m1 = m - 1
    let m4 = m - 4
    let pn = (tk[$&m1] - tk[$&m4])/3
    let fn = 1/pn/1e6
    let first = 0
    let j = 0
    while j lt m1
      let jp = j + 1
      let p = tk[$&jp] - tk[$&j]
      if abs(p - pn) gt 0.05*pn
        let first = jp
      end
      let j = jp
    end
    let rs = (tk[$&first] - tc)/1n
  end
  echo "band change $c: $&m rising edges, new f_mhz $&fn, restart_ns $&rs"
  if rs gt worst
    let worst = rs
  end
end
echo "band_change_restart_ns = $&worst"
destroy all
alterparam bc = 0
alterparam rc=1k
alterparam p0=0
alterparam p1=0

* ---- the working span: vctrl_lo = the highest vctrl at which some band's vreg falls to the floor
setplot const
let vclo = 0.3
foreach b 0 1 2 3
  let n = nb[$b]
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
    if $i lt n
      let k = 14*$b + $i
      let km = k - 1
      let v1 = vrg[$&k]
      let v0 = vrg[$&km]
      if (v1 lt $vfloor) and (v0 ge $vfloor)
        let xv = vcg[$i] + 0.1*($vfloor - v1)/(v0 - v1)
        if xv gt vclo
          let vclo = xv
        end
      end
    end
  end
end
let vtop = vrg[0]
foreach b 1 2 3
  let k = 14*$b
  if vrg[$&k] lt vtop
    let vtop = vrg[$&k]
  end
end
echo "vreg_top_v = $&vtop"
echo "vctrl_lo_v = $&vclo"
echo "vctrl_hi_v = $vhi"

* ---- per band: f at both ends (linear in vctrl between grid points), Kd at 500 MHz or mid-span
let flo = 0*vector(4)
let fhi = 0*vector(4)
let kd = 0*vector(4)
let vmid = (vclo + $vhi)/2
foreach b 0 1 2 3
  let n = nb[$b]
  let k = 14*$b
  let fhi[$b] = fg[$&k]
  let kdm = 0
  let kd5 = 0
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
    if $i lt n
      let k = 14*$b + $i
      let km = k - 1
      let im = $i - 1
      let f1 = fg[$&k]
      let f0 = fg[$&km]
      let c1 = vcg[$i]
      let c0 = vcg[$&im]
      if (c1 le vclo) and (c0 ge vclo)
        let flo[$b] = f1 + (f0 - f1)*(vclo - c1)/0.1
      end
      let slope = 0
      if f1 gt 0
        let slope = abs(500/f1 - 500/f0)/0.1
      end
      if (c1 le vmid) and (c0 ge vmid)
        let kdm = slope
      end
      if (f1 le 500) and (f0 ge 500) and (c1 ge vclo - 0.1)
        let kd5 = slope
        let v5 = c1 + 0.1*(500 - f1)/(f0 - f1)
        if v5 ge vclo
          echo "vctrl_500_b{$b}_v = $&v5"
        end
      end
    end
  end
  if kd5 gt 0
    let kd[$b] = kd5
  else
    let kd[$b] = kdm
  end
  let x = flo[$b]
  echo "f_b{$b}_lo_mhz = $&x"
  let x = fhi[$b]
  echo "f_b{$b}_hi_mhz = $&x"
  let x = kd[$b]
  echo "kd_b{$b}_ns_per_v = $&x"
end
let x = flo[3]
echo "fmin_mhz = $&x"
let x = fhi[0]
echo "fmax_mhz = $&x"
let ovm = 1e3
foreach b 0 1 2
  let bp = $b + 1
  let ov = -100
  if flo[$b] gt 0
    let ov = 100*(fhi[$&bp] - flo[$b])/flo[$b]
  end
  if ov lt ovm
    let ovm = ov
  end
end
echo "overlap_min_pct = $&ovm"
.endc
.end
