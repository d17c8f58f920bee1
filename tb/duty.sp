* Output duty cycle at 500 MHz

* The line as in the IP: bias, regulator, input mux, band 0 of the line, tap mux, feedback inverter,
* the osc level shifter and obuf into the line driver (clkbuf_16 on a supply of its own, 1 pF and
* 30 fF of wire on its output). en_fb is held high, so the ring runs free. vctrl comes from the
* bench through 1 kOhm onto a 4 pF filter stand-in, and the control block trims it to 500 MHz.
* A run is one mismatch sample and keeps its mismatch across alterparam and reset.

.include ip/mux_in.spice
.include ip/vcdl.spice
.include ip/mux_tap.spice
.include ip/inv.spice
.include ip/obuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vc=1.1

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* bias on
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Cw_prlo pre_lo 0 3f
Cw_prv  pre_v  0 3f
Cw_prhi pre_hi 0 3f

* vctrl through 1 kOhm onto the filter stand-in
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Clpf vctrl 0 4p
Xreg vdd 0 vctrl vcas ibias vreg reg

* controls: band 0, reference parked low, en_fb rises at 0.5 ns so that the ring starts parked
Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rfb enfbs en_fb 1k
Rer en_ref 0 1k
Rrd refd 0 1k
Rb0 band0 0 1k
Rb1 band1 0 1k

* the ring
Xmuxin  vreg 0 refd fb en_ref en_fb A mux_in
Xline   vreg 0 vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl
Xmuxtap vreg 0 tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv    vreg 0 T fb inv

* the IP's other loads on the ring: e1 and fb level shifters into divn, the pd's replica NAND
Xe1b    vreg 0 e1 e1b invl
Xls_e1  vdd vreg 0 e1 e1b e1v ls
Xls_fb  vdd vreg 0 fb T fbv ls
Xpdrep  vreg 0 fb vreg pdr nand2l
Ce1v e1v 0 14f $ divn's clock inputs
Cfbv fbv 0 3f  $ divn's hand-back gate

* output path
Xls_osc vdd vreg 0 T Tb osc ls
Xobuf   vdd 0 osc clk_out obuf
Xdrv    clk_out 0 0 vddl vddl drv_out sky130_fd_sc_hd__clkbuf_16
Cdrv    drv_out 0 1.03p

* wire estimates, as in redmul_ana
Cw_A       A       0 1f
Cw_T       T       0 2f
Cw_Tb      Tb      0 2f
Cw_fb      fb      0 3f
Cw_e1b     e1b     0 1f
Cw_e1v     e1v     0 3f
Cw_fbv     fbv     0 3f
Cw_osc     osc     0 5f
Cw_clk_out clk_out 0 5f
Cw_pdr     pdr     0 1f

* start obuf's duty loop near its working point: from a rail it takes 115-160 ns to settle
.ic v(xobuf.ve)=0.8

* Hold obuf's averaging node at 0 V, its value with the ring parked, for the operating point. It is
* set in DC only through xhigh_po, whose body resistance falls through zero above about 200 V, so
* the solver can find a false solution near 1e15 V (doc/notes/duty-op-false-solution.md).
.ic v(xobuf.avg)=0

.option method=trap
.control
set num_threads=1
op
let x = v(vdd)
set vdd0 = "$&x"
destroy all

* Trim vctrl to 500 MHz within 1 MHz by secant steps on the period of T from 8 to 18 ns, counted
* from its rising crossings so that a slow or stopped ring reads f = 0 and fails nothing.
setplot const
let vcs = 0*vector(9)
let fs = 0*vector(9)
let vhi = $vdd0 - 0.25
let vcs[0] = 1.0
set done = 0
set last = 0
foreach i 0 1 2 3 4 5 6 7
  if $done eq 0
    let x = vcs[$i]
    set vci = "$&x"
    alterparam vc = $vci
    reset
    tran 20p 18n 0 20p

    * count the rising crossings of T after 8 ns, each interpolated between time points
    let vh = v(vreg)[length(v(vreg))-1]/2
    let n = length(time)
    let nm = n - 1
    let nm2 = n - 2
    let hi = v(t) gt vh
    let r = hi[1,$&nm] * (1 - hi[0,$&nm2])
    let rr = r * (time[1,$&nm] gt 8n)
    let tt1 = time[1,$&nm]
    let tt0 = time[0,$&nm2]
    let v1 = v(t)[1,$&nm]
    let v0 = v(t)[0,$&nm2]
    let tt1 = tt1 - r*(v1 - vh)*(tt1 - tt0)/(r*(v1 - v0) + 1 - r)
    let nr = mean(rr)*nm
    let fi = 0
    if nr ge 3
      let t0 = vecmin(tt1*rr + 1*(1 - rr))
      let fi = (nr - 1)/(vecmax(tt1*rr) - t0)/1e6
    end
    set f_s = "$&fi"
    echo "trim step $i vctrl $vci f_mhz $f_s"

    if abs(fi - 500) lt 1
      set done = 1
      set vlock = $vci
    end
    destroy all
    setplot const
    let fs[$i] = $f_s
    set last = $i

    * next vctrl: from 1500 MHz/V after the first run, then the secant; a dead ring steps up
    let ip = $i + 1
    let v1 = vcs[$i]
    let f1 = fs[$i]
    let vn = v1 + (500 - f1)/1500
    if $i ge 1
      let im = $i - 1
      let f0 = fs[$&im]
      let v0 = vcs[$&im]
      if (f1 gt 0) and (f0 gt 0) and (abs(f1 - f0) gt 1)
        let vn = v1 + (500 - f1)*(v1 - v0)/(f1 - f0)
      end
    end
    if f1 lt 100
      let vn = v1 + 0.15
    end
    if vn lt 0.6
      let vn = 0.6
    end
    if vn gt vhi
      let vn = vhi
    end
    let vcs[$&ip] = vn
  end
end

* a trim that did not converge leaves duty_pct unprinted, so the row fails
if $done eq 0
  echo "trim did not reach 500 MHz within 1 MHz in 8 runs"
  quit 1
end
echo "vctrl_v = $vlock"

* Run 120 ns at the trimmed vctrl for obuf's duty loop to settle from ve = 0.8 V, then take the
* duty cycle over 5 periods from 90 ns and again from 106 ns. meas interpolates each crossing, and
* a 20 ps step gave the duty within 0.01 points of a 10 ps one. Each measure must succeed, and the
* two windows must agree within 0.3% (settled), or duty_pct is not given.
alterparam vc = $vlock
reset
tran 20p 120n 0 20p
let vh = v(vreg)[length(v(vreg))-1]/2
let vhd = $vdd0/2
let dfirst = -1
foreach w 90n 106n
  let tsum = 0
  let osum = 0
  let csum = 0
  let dsum = 0
  meas tran tr1 when v(t)=vh rise=1 td=$w
  meas tran tr6 when v(t)=vh rise=6 td=$w
  meas tran or1 when v(osc)=vhd rise=1 td=$w
  meas tran or6 when v(osc)=vhd rise=6 td=$w
  meas tran cr1 when v(clk_out)=vhd rise=1 td=$w
  meas tran cr6 when v(clk_out)=vhd rise=6 td=$w
  meas tran dr1 when v(drv_out)=vhd rise=1 td=$w
  meas tran dr6 when v(drv_out)=vhd rise=6 td=$w
  foreach k 1 2 3 4 5
    meas tran trk when v(t)=vh rise=$k td=$w
    meas tran tfk when v(t)=vh fall=$k td=$&tr1
    let tsum = tsum + tfk - trk
    meas tran ork when v(osc)=vhd rise=$k td=$w
    meas tran ofk when v(osc)=vhd fall=$k td=$&or1
    let osum = osum + ofk - ork
    meas tran crk when v(clk_out)=vhd rise=$k td=$w
    meas tran cfk when v(clk_out)=vhd fall=$k td=$&cr1
    let csum = csum + cfk - crk
    meas tran drk when v(drv_out)=vhd rise=$k td=$w
    meas tran dfk when v(drv_out)=vhd fall=$k td=$&dr1
    let dsum = dsum + dfk - drk
  end
  let dct = 100*tsum/(tr6 - tr1)
  let dco = 100*osum/(or6 - or1)
  let dcc = 100*csum/(cr6 - cr1)
  let dcd = 100*dsum/(dr6 - dr1)
  let fo = 5e-6/(tr6 - tr1)
  if dfirst lt 0
    let dfirst = dcc
  end
  echo "window $w f_mhz $&fo duty ring $&dct osc $&dco clk_out $&dcc driver $&dcd"
end
meas tran vef find v(xobuf.ve) at=119n
echo "f_mhz = $&fo"
echo "duty_ring_pct = $&dct"
echo "duty_osc_pct = $&dco"
echo "duty_drv_pct = $&dcd"
echo "ve_v = $&vef"
if abs(dcc - dfirst) lt 0.3
  echo "duty_pct = $&dcc"
else
  echo "duty loop not settled: $&dfirst then $&dcc"
end
.endc
.end
