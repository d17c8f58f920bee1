reg bench: vreg against vctrl with the line's ring as load, the presets, PSRR from vdd at 5 MHz
* bias and reg as in the IP (ip/bias.spice, ip/reg.spice); the load is the real ring: mux_in, vcdl,
* mux_tap, inv, and the osc level shifter loading T and Tb. The ring free-runs (en_fb high, en_ref
* low, refd low), started by en_fb's edge at 1 ns. vctrl is driven by the bench through 1 kOhm onto
* 6 pF (the loop filter's place).
* Band 0 (tap1, the fastest band and the heaviest load) is run at vctrl = 0.8 V to vdd - 0.25 V in
* 50 mV steps: vreg and the line's current are averaged over 10-30 ns, the ring's frequency comes
* from T's rising crossings, and its peak-to-peak ripple is printed (a line per point in the log).
* PSRR: .ac from vdd (bias, reg and ring together) to vreg at 5 MHz at every point, with the ring
* parked and that point's running current drawn by a resistor instead (a ring has no small-signal
* operating point of its own); vctrl on 6 pF through 100 kOhm (the pump is a current source).
* It is also taken at pre_lo, pre_v and pre_hi and at the band-0 500 MHz lock point (vctrl_500_v,
* linear between grid points), with the current interpolated the same way.
* psrr_5mhz_db is the least rejection over the preset window (pre_lo to pre_hi, which holds every
* lock point that the band search accepts) and at the 500 MHz lock point. psrr_top_db is at the
* top of the span. psrr_reg_only_5mhz_db repeats the pre_v point with bias on a quiet supply.
* vbn_psrr_5mhz_db is the starve bias's least rejection at the same four points.
* Start-up: en rises at 100 ns (ring parked, vctrl held at pre_v's value); reg_start_us is the time
* vreg takes to come within 10 mV of where it settles.
* i_reg_ua: reg's own bias (its ibias diode and the floor sink), ring parked, no load.
.include ip/bias.spice
.include ip/reg.spice
.include ip/mux_in.spice
.include ip/vcdl.spice
.include ip/mux_tap.spice
.include ip/inv.spice
.option method=trap
.param vc=1.0 en_on=1 bsel=0 st=0

* supply: one source for reg and ring (ammeters for each), one for bias, both rippled in the .ac
Vdd vdd 0 {vdd} ac 1
Vddb vddb 0 {vdd} ac 1
Vmr vdd vddr 0
Vml vdd vddl 0
Xb vddb 0 en vbp vbn ibias_b vcas pre_lo pre_v pre_hi bias
Ven en 0 pulse({vdd*(1-st)} {vdd} 100n 1n 1n 1 2)
Vib ibias_b ibias 0
Xr vddr 0 vctrl vcas ibias vreg reg
Cw_pre_lo pre_lo 0 3f $ wire estimate: bias to lpf
Cw_pre_v pre_v 0 3f $ wire estimate: bias to lpf
Cw_pre_hi pre_hi 0 3f $ wire estimate: bias to lpf

* vctrl: the bench's source on the loop capacitor
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Clpf vctrl 0 6p
Rl vreg 0 1e9
Vmv vreg vregl 0

* the ring on vregl (ammeter Vmv gives the line's current)
Vrefd refd 0 0
Venr en_ref 0 0
Venf enfs 0 pulse(0 {vdd*en_on} 1n 50p 50p 1 2)
Renf enfs en_fb 1k
Vb0 b0s 0 {vdd*bsel}
Rb0 b0s band0 1k
Vb1 b1s 0 {vdd*bsel}
Rb1 b1s band1 1k
Xmuxin vregl 0 refd fb en_ref en_fb A mux_in
Xline vregl 0 vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl
Xmuxtap vregl 0 tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv vregl 0 T fb inv
Xlso vddl vregl 0 T Tb osc ls
Cosc osc 0 10f
Cw_fb fb 0 3f $ wire estimate
Cw_T T 0 2f $ wire estimate
Cw_Tb Tb 0 2f $ wire estimate

.control
set noaskquit
* values kept across analyses live in variables (set) or in the const plot, as each analysis
* starts a new plot

* reg's own current, the bias power and the presets: ring parked, no load
alterparam en_on=0
reset
op
let vs = v(vdd)
set vs_s = "$&vs"
let i_reg_ua = (i(Vmr) + i(Vib)) * 1e6
let ibias_ua = i(Vib) * 1e6
let bias_power_uw = -i(Vddb) * v(vdd) * 1e6
let x = v(pre_lo)
set plo = "$&x"
let x = v(pre_v)
set pv = "$&x"
let x = v(pre_hi)
set phi = "$&x"
let vcas_v = v(vcas)
echo "i_reg_ua = $&i_reg_ua"
echo "ibias_ua = $&ibias_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "pre_lo_v = $plo"
echo "pre_v_v = $pv"
echo "pre_hi_v = $phi"
echo "vcas_v = $&vcas_v"
alter Vc dc = $pv
op
let vpk = v(vreg)
echo "vreg_parked_at_pre_v = $&vpk"
destroy all

* band 0 across the span, ring running
let vlim = $vs_s - 0.25
set vlim_s = "$&vlim"
setplot const
let npt = floor(($vlim_s - 0.8)/0.05 + 1 - 1e-6) + 1
set npt_s = "$&npt"
let gvc = 0*vector($npt_s)
let gvr = 0*vector($npt_s)
let gil = 0*vector($npt_s)
let gf = 0*vector($npt_s)
let gps = 0*vector($npt_s)
alterparam en_on=1
alterparam bsel=0
let k = 0
while k lt npt
  let vcx = 0.8 + 0.05*k
  if k eq npt - 1
    let vcx = $vlim_s
  end
  set vcx_s = "$&vcx"
  set k_s = "$&k"
  alter Rc = 1k
  alter Rl = 1e9
  alterparam en_on=1
  reset
  alter Vc dc = $vcx_s
  tran 10p 30n 0 10p
  let n = length(time)
  let nm = n - 1
  let nm2 = n - 2
  let vh = v(vreg)[nm]/2
  let hi = v(t) gt vh
  let r = hi[1,$&nm] * (1 - hi[0,$&nm2])
  let tt1 = time[1,$&nm]
  let rr = r * (tt1 gt 10n)
  let nr = mean(rr)*nm
  let fi = 0
  if nr ge 3
    let t0 = vecmin(tt1*rr + 1*(1 - rr))
    let tp = (vecmax(tt1*rr) - t0)/(nr - 1)
    let fi = 1/tp/1e6
  end
  meas tran vr avg v(vreg) from=10n to=30n
  meas tran vmax max v(vreg) from=10n to=30n
  meas tran vmin min v(vreg) from=10n to=30n
  meas tran il avg i(Vmv) from=10n to=30n
  set vr_s = "$&vr"
  set il_s = "$&il"
  set fi_s = "$&fi"
  let vrpp_mv = (vmax - vmin)*1e3
  set pp_s = "$&vrpp_mv"
  if fi = 0
    echo "reg bench failed: the ring stopped at vctrl $vcx_s"
    quit 1
  end
  * the same point with the ring parked and its current drawn by Rl
  alterparam en_on=0
  reset
  let rload = $vr_s/$il_s
  set rl_s = "$&rload"
  alter Rl = $rl_s
  alter Rc = 100k
  ac lin 1 5meg 5meg
  let ps = -db(v(vreg)/v(vdd))
  set ps_s = "$&ps"
  destroy all
  setplot const
  let gvc[$k_s] = $vcx_s
  let gvr[$k_s] = $vr_s
  let gil[$k_s] = $il_s
  let gf[$k_s] = $fi_s
  let gps[$k_s] = $ps_s
  let ilu = $il_s*1e6
  echo "band 0 vctrl $vcx_s : vreg $vr_s f_mhz $fi_s line_ua $&ilu ripple_pp_mv $pp_s psrr_db $ps_s"
  let k = k + 1
end
let x = gvr[npt - 1]
echo "vreg_top_v = $&x"
let x = gil[npt - 1]*1e6
echo "line_ua_at_top = $&x"
let x = gps[npt - 1]
echo "psrr_top_db = $&x"

* the 500 MHz lock point of band 0 and the three presets, current interpolated between points
let v500 = 0
let k = 1
while k lt npt
  if (gf[k - 1] lt 500) and (gf[k] ge 500)
    let v500 = gvc[k - 1] + (gvc[k] - gvc[k - 1])*(500 - gf[k - 1])/(gf[k] - gf[k - 1])
  end
  let k = k + 1
end
if v500 = 0
  echo "reg bench failed: band 0 does not cross 500 MHz between 0.8 V and the top"
  quit 1
end
echo "vctrl_500_v = $&v500"
set v500_s = "$&v500"
let psmin = 1000
let pnmin = 1000
foreach pt $plo $pv $phi $v500_s
  setplot const
  let vq = $pt
  let iq = gil[0]
  let vrq = gvr[0]
  let k = 1
  while k lt npt
    if (gvc[k - 1] le vq) and (gvc[k] ge vq)
      let w = (vq - gvc[k - 1])/(gvc[k] - gvc[k - 1])
      let iq = gil[k - 1] + w*(gil[k] - gil[k - 1])
      let vrq = gvr[k - 1] + w*(gvr[k] - gvr[k - 1])
    end
    let k = k + 1
  end
  let rq = vrq/iq
  set rq_s = "$&rq"
  alterparam en_on=0
  reset
  alter Rl = $rq_s
  alter Rc = 100k
  alter Vc dc = $pt
  ac lin 1 5meg 5meg
  let ps = -db(v(vreg)/v(vdd))
  set ps_s = "$&ps"
  let pn = -db(v(vbn)/v(vdd))
  set pn_s = "$&pn"
  echo "psrr at vctrl $pt : psrr_db $ps_s vbn_psrr_db $pn_s"
  destroy all
  setplot const
  if $ps_s lt psmin
    let psmin = $ps_s
  end
  if $pn_s lt pnmin
    let pnmin = $pn_s
  end
end
* the grid points inside the preset window count too
let k = 0
while k lt npt
  if (gvc[k] ge $plo) and (gvc[k] le $phi) and (gps[k] lt psmin)
    let psmin = gps[k]
  end
  let k = k + 1
end
echo "psrr_5mhz_db = $&psmin"
echo "vbn_psrr_5mhz_db = $&pnmin"

* the same at pre_v with bias on a quiet supply: reg's own rejection, without the part of the
* ripple that comes through ibias (the sink's current moves with vdd, opposite in sign, and
* cancels some)
let vq = $pv
let iq = gil[0]
let vrq = gvr[0]
let k = 1
while k lt npt
  if (gvc[k - 1] le vq) and (gvc[k] ge vq)
    let w = (vq - gvc[k - 1])/(gvc[k] - gvc[k - 1])
    let iq = gil[k - 1] + w*(gil[k] - gil[k - 1])
    let vrq = gvr[k - 1] + w*(gvr[k] - gvr[k - 1])
  end
  let k = k + 1
end
let rq = vrq/iq
set rq_s = "$&rq"
echo "vreg_at_pre_v = $&vrq"
alterparam en_on=0
reset
alter Rl = $rq_s
alter Rc = 100k
alter Vc dc = $pv
alter @Vddb[acmag] = 0
ac lin 1 5meg 5meg
let psrr_reg_only_5mhz_db = -db(v(vreg)/v(vdd))
echo "psrr_reg_only_5mhz_db = $&psrr_reg_only_5mhz_db"
alter @Vddb[acmag] = 1

* start-up: en rises at 100 ns, ring parked, vctrl held at pre_v's value; time for vreg to come
* within 10 mV of its settled value (vcas filter: fast-charge diode, then its RC)
alter Rl = 1e9
alter Rc = 1k
alterparam st=1
reset
alter Vc dc = $pv
tran 2n 16u 0 20n
let vfin = v(vreg)[length(v(vreg))-1]
let vlo = vfin - 0.01
meas tran t_reg when v(vreg)=vlo rise=last
let reg_start_us = (t_reg - 100e-9)*1e6
echo "reg_start_us = $&reg_start_us"

* the starve bias's start: time for vbn to come within 1 mV of where it settles
let vbfin = v(vbn)[length(v(vbn))-1]
let vblo = vbfin - 1e-3
meas tran t_vbn when v(vbn)=vblo rise=last
let vbn_start_us = (t_vbn - 100e-9)*1e6
echo "vbn_start_us = $&vbn_start_us"
meas tran vreg_1us find v(vreg) at=1.1u
meas tran vreg_2p6us find v(vreg) at=2.66u
echo "vreg_at_1us_v = $&vreg_1us"
echo "vreg_at_2p56us_v = $&vreg_2p6us"
.endc
.end
