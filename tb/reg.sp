reg bench: vreg against vctrl with the line's ring as load, pre_v, PSRR from vdd at 5 MHz
* bias and reg as in the IP (ip/bias.spice, ip/reg.spice); the load is the real ring: mux_in, vcdl,
* mux_tap, inv, and the osc level shifter loading T and Tb. The ring free-runs (en_fb high, en_ref
* low, refd low), started by en_fb's edge at 1 ns. vctrl is driven by the bench through 1 kOhm onto
* the loop filter's 6 pF (the charge pump's place).
* Each vctrl point is a transient: vreg is averaged over 25-50 ns, with its peak-to-peak ripple
* and the line's average current (a line per point in the log, figures for the top and pre_v). Band: tap1 (band 00), the fastest band and
* the heaviest load; tap9 (band 11), the lightest, at 0.9 V, the top and pre_v.
* PSRR: .ac from vdd (bias, reg and ring together) to vreg at vctrl = pre_v, with the ring parked
* and the running ring's average current drawn by a resistor instead (a ring has no small-signal
* operating point of its own); vctrl on 6 pF through 100 kOhm (the pump is a current source).
* psrr_reg_only_5mhz_db repeats it with bias on a quiet supply.
* Start-up: en rises at 100 ns (ring parked, vctrl held at pre_v's value); reg_start_us is the time
* vreg takes to come within 10 mV of where it settles.
* i_reg_ua: reg's own bias (its ibias diode and the floor sink), ring parked, no load.
* The level shifters' floor (floor_v, 0.75 V: the ls cell's own figure at tt) is an input here, the
* same at every corner; span_mid_v is the middle of the working span, floor + 50 mV to vreg_top_v.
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
Xb vddb 0 en vbp vbn ibias_b vcas pre_v bias
Ven en 0 pulse({vdd*(1-st)} {vdd} 100n 1n 1n 1 2)
Vib ibias_b ibias 0
Xr vddr 0 vctrl vcas ibias vreg reg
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
Xline vregl 0 vbn A e1 tap1 tap3 tap5 tap9 vcdl
Xmuxtap vregl 0 tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv vregl 0 T fb inv
Xlso vddl vregl 0 T Tb osc ls
Cosc osc 0 10f
Cw_fb fb 0 3f $ wire estimate
Cw_T T 0 2f $ wire estimate
Cw_Tb Tb 0 2f $ wire estimate

.control
set noaskquit
* values kept across analyses live in variables (set), as each analysis starts a new plot
let floor_v = 0.75
set floor_s = "$&floor_v"
* ---- reg's own current and the bias power: ring parked, no load
alterparam en_on=0
reset
op
let vs = v(vdd)
set vs_s = "$&vs"
let i_reg_ua = (i(Vmr) + i(Vib)) * 1e6
let ibias_ua = i(Vib) * 1e6
let bias_power_uw = -i(Vddb) * v(vdd) * 1e6
let pre = v(pre_v)
set pre_s = "$&pre"
let vcas_v = v(vcas)
echo "i_reg_ua = $&i_reg_ua"
echo "ibias_ua = $&ibias_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "pre_v_v = $&pre"
echo "vcas_v = $&vcas_v"
alter Vc dc = $pre_s
op
let vpk = v(vreg)
echo "vreg_parked_at_pre_v = $&vpk"

* ---- sweeps with the ring running (point 8 is the top of the compliance, 9 is pre_v)
alterparam en_on=1
let vlim = $vs_s - 0.25
set vlim_s = "$&vlim"
foreach band 0 3
  if $band = 0
    alterparam bsel=0
    set pts = ( 0.3 0.5 0.7 0.9 1.1 1.3 8 9 )
  else
    alterparam bsel=1
    set pts = ( 0.9 8 9 )
  end
  reset
  foreach pt $pts
    if $pt = 8
      let vcx = $vlim_s
    else
      if $pt = 9
        let vcx = $pre_s
      else
        let vcx = $pt
      end
    end
    alter Vc dc = vcx
    set vcx_s = "$&vcx"
    tran 5p 50n 0 5p
    meas tran vr avg v(vreg) from=25n to=50n
    meas tran vmax max v(vreg) from=25n to=50n
    meas tran vmin min v(vreg) from=25n to=50n
    meas tran il avg i(Vmv) from=25n to=50n
    let vrpp_mv = (vmax - vmin)*1e3
    let il_ua = il*1e6
    echo "band $band vctrl $vcx_s : vreg $&vr ripple_pp_mv $&vrpp_mv line_ua $&il_ua"
    if $pt = 8
      if $band = 0
        echo "vreg_top_v = $&vr"
        set vtopv_s = "$&vr"
        echo "line_ua_at_top = $&il_ua"
        echo "ripple_pp_mv_at_top = $&vrpp_mv"
      else
        echo "vreg_top_tap9_v = $&vr"
      end
    end
    if $pt = 9
      if $band = 0
        echo "vreg_at_pre_v = $&vr"
        echo "line_ua_at_pre_v = $&il_ua"
        echo "ripple_pp_mv_at_pre_v = $&vrpp_mv"
        let rload = vr/il
        set rload_s = "$&rload"
      else
        echo "vreg_at_pre_v_tap9 = $&vr"
      end
    end
  end
end
let span_mid = ($floor_s + 0.05 + $vtopv_s)/2
echo "span_mid_v = $&span_mid"

* ---- PSRR at pre_v, ring parked, its current drawn by Rl
alterparam en_on=0
alterparam bsel=0
reset
alter Rl = $rload_s
alter Rc = 100k
alter Vc dc = $pre_s
ac lin 1 5meg 5meg
let psrr_5mhz_db = -db(v(vreg)/v(vdd))
echo "psrr_5mhz_db = $&psrr_5mhz_db"
* the same with bias on a quiet supply: reg's own rejection, without the part of the ripple that
* comes through ibias (the sink's current moves with vdd, opposite in sign, and cancels some)
alter @Vddb[acmag] = 0
ac lin 1 5meg 5meg
let psrr_reg_only_5mhz_db = -db(v(vreg)/v(vdd))
echo "psrr_reg_only_5mhz_db = $&psrr_reg_only_5mhz_db"
alter @Vddb[acmag] = 1

* ---- start-up: en rises at 100 ns, ring parked, vctrl held at pre_v's value; time for vreg to
* come within 10 mV of its settled value (vcas filter: fast-charge diode, then its RC)
alterparam st=1
reset
alter Vc dc = $pre_s
tran 2n 12u 0 20n
let vfin = v(vreg)[length(v(vreg))-1]
let vlo = vfin - 0.01
meas tran t_reg when v(vreg)=vlo rise=last
let reg_start_us = (t_reg - 100e-9)*1e6
echo "reg_start_us = $&reg_start_us"
meas tran vreg_1us find v(vreg) at=1.1u
meas tran vreg_2p6us find v(vreg) at=2.66u
echo "vreg_at_1us_v = $&vreg_1us"
echo "vreg_at_2p56us_v = $&vreg_2p6us"
.endc
.end
