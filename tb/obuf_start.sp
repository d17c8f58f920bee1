* Output buffer duty loop started from a rail

* Two copies of obuf run side by side from one osc source, each through its own 2 kOhm (the ls
* output) and each into its own line driver (clkbuf_16, 30 fF of wire, 1 pF). One starts with its
* control voltage at vss and the other at vdd, the two ends a park can leave it at.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/obuf.spice
.param tper=2n tedge=60p

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* osc at 50% duty, first rise at 0.5 ns
Vosc os 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge} {tper})
Rlo os osc_lo 2k
Rhi os osc_hi 2k
Cw_osc_lo osc_lo 0 5f
Cw_osc_hi osc_hi 0 5f

* buffers and their loads
Xlo vdd 0 osc_lo clk_lo obuf
Xhi vdd 0 osc_hi clk_hi obuf
Cw_clk_lo clk_lo 0 30f
Cw_clk_hi clk_hi 0 30f
Xdlo clk_lo 0 0 vddl vddl pad_lo sky130_fd_sc_hd__clkbuf_16
Xdhi clk_hi 0 0 vddl vddl pad_hi sky130_fd_sc_hd__clkbuf_16
Cpad_lo pad_lo 0 1p
Cpad_hi pad_hi 0 1p

* start the integrators at the rails, with the zero's capacitor charged alike
.ic v(xlo.ve)=0 v(xlo.vez)=0 v(xhi.ve)={vdd} v(xhi.vez)={vdd}

.option method=trap
.control
set num_threads=1
set fail = 0

foreach fm 500 400 250
  let tp = 1e-6/$fm
  set tps = "$&tp"
  alterparam tper = $tps
  reset

  * Run 320 ns in steps of at most 5 ps. The duty of clk_out is read in a window one period long
  * that slides in 1 ps steps, from the integral of clk_out above vdd/2.
  let tstop = 320n
  tran 1p 320n 0 5p
  let vlo0 = v(xlo.ve)[0]
  let vhi0 = v(xhi.ve)[0]
  let vtop = v(vdd)[0] - 0.05
  echo "start $fm MHz: ve from $&vlo0 V and $&vhi0 V"
  if (vlo0 gt 0.05) or (vhi0 lt vtop)
    echo "operating point lost the rail start at $fm MHz"
    set fail = 1
  end
  linearize v(clk_lo) v(clk_hi) v(vdd) v(xlo.ve) v(xhi.ve)
  let vh = v(vdd)[0]/2
  let n = length(time)
  let np = floor(tp/1p + 0.5)
  let nw = n - np - 1
  let nm1 = n - 1
  let t0 = 0.5n
  let ve_lo = v(xlo.ve)[$&nm1]
  let ve_hi = v(xhi.ve)[$&nm1]

  foreach side lo hi
    let hi = v(clk_$side) gt vh
    let ih = integ(hi)
    let d = 100*(ih[$&np, $&nm1] - ih[0, $&nw])/tp
    let tw = time[0, $&nw]

    * final duty: the last 10 periods, and the 10 before them to show it settled
    let k1 = floor((tstop - 11*tp)/1p)
    let k2 = floor((tstop - 21*tp)/1p)
    let dfin = mean(d[$&k1, $&nw])
    let dpre = mean(d[$&k2, $&k1])
    if abs(dfin - dpre) gt 0.2
      echo "not settled at $fm MHz from $side: $&dpre then $&dfin"
      set fail = 1
    end

    * settling: the end of the last window more than 0.5 points off
    let bad = abs(d - dfin) gt 0.5
    let tbad = vecmax(bad*tw)
    let tset = 1e9*(tbad + tp - t0)
    if tbad le 0
      let tset = 0
    end

    * time until the duty stays within 47-53%
    let out = abs(d - 50) gt 3
    let tout = vecmax(out*tw)
    let tin = 1e9*(tout + tp - t0)
    if tout le 0
      let tin = 0
    end

    * first three periods from the first osc rise
    let k = floor((t0 + 0.4*tp)/1p)
    let d1 = d[$&k]
    let k = k + np
    let d2 = d[$&k]
    let k = k + np
    let d3 = d[$&k]
    let vef = ve_$side
    echo "settle_ns_$side$fm = $&tset"
    echo "inside_ns_$side$fm = $&tin"
    echo "duty_first_pct_$side$fm = $&d1"
    echo "duty_second_pct_$side$fm = $&d2"
    echo "duty_third_pct_$side$fm = $&d3"
    echo "duty_final_pct_$side$fm = $&dfin"
    echo "ve_final_v_$side$fm = $&vef"
  end
  destroy all
end

if $fail eq 1
  quit 1
end
.endc
.end
