* Output buffer duty loop against osc skew

* Four copies of obuf at 500 MHz, each fed from its own osc source through 2 kOhm (the ls output)
* and each into its own line driver (clkbuf_16, 30 fF of wire, 1 pF). osc's falling edge is moved
* by +100 and -100 ps (55% and 45% duty), and by +700 and -700 ps (85% and 15%), which pin the
* control voltage at the ends of its span. Every copy starts with its control voltage at 0.9 V.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/obuf.spice
.param tper=2n tedge=60p

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* osc with its falling edge moved, first rise at 0.5 ns
Vp1 op1 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge+100p} {tper})
Vm1 om1 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge-100p} {tper})
Vp7 op7 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge+700p} {tper})
Vm7 om7 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge-700p} {tper})
Rp1 op1 osc_p1 2k
Rm1 om1 osc_m1 2k
Rp7 op7 osc_p7 2k
Rm7 om7 osc_m7 2k
Cw_osc_p1 osc_p1 0 5f
Cw_osc_m1 osc_m1 0 5f
Cw_osc_p7 osc_p7 0 5f
Cw_osc_m7 osc_m7 0 5f

* buffers and their loads
Xp1 vdd 0 osc_p1 clk_p1 obuf
Xm1 vdd 0 osc_m1 clk_m1 obuf
Xp7 vdd 0 osc_p7 clk_p7 obuf
Xm7 vdd 0 osc_m7 clk_m7 obuf
Cw_clk_p1 clk_p1 0 30f
Cw_clk_m1 clk_m1 0 30f
Cw_clk_p7 clk_p7 0 30f
Cw_clk_m7 clk_m7 0 30f
Xdp1 clk_p1 0 0 vddl vddl pad_p1 sky130_fd_sc_hd__clkbuf_16
Xdm1 clk_m1 0 0 vddl vddl pad_m1 sky130_fd_sc_hd__clkbuf_16
Xdp7 clk_p7 0 0 vddl vddl pad_p7 sky130_fd_sc_hd__clkbuf_16
Xdm7 clk_m7 0 0 vddl vddl pad_m7 sky130_fd_sc_hd__clkbuf_16
Cpad_p1 pad_p1 0 1p
Cpad_m1 pad_m1 0 1p
Cpad_p7 pad_p7 0 1p
Cpad_m7 pad_m7 0 1p

* start every integrator mid-supply
.ic v(xp1.ve)=0.9 v(xp1.vez)=0.9 v(xm1.ve)=0.9 v(xm1.vez)=0.9
.ic v(xp7.ve)=0.9 v(xp7.vez)=0.9 v(xm7.ve)=0.9 v(xm7.vez)=0.9

.option method=trap
.control
set num_threads=1
set fail = 0

* Run 240 ns in steps of at most 5 ps, then read each duty over the last 20 periods as two
* halves, from the integral of the waveform above vdd/2 on a 1 ps grid.
tran 1p 240n 0 5p
let vs0 = v(xp1.ve)[0]
echo "start: ve from $&vs0 V"
if abs(vs0 - 0.9) gt 0.05
  echo "operating point lost the start"
  quit 1
end
linearize v(osc_p1) v(osc_m1) v(osc_p7) v(osc_m7) v(clk_p1) v(clk_m1) v(clk_p7) v(clk_m7) v(vdd) v(xp1.ve) v(xm1.ve) v(xp7.ve) v(xm7.ve)
let vh = v(vdd)[0]/2
let n = length(time)
let nm1 = n - 1
let k1 = n - 40001
let k2 = n - 20001
let ve_p1 = mean(v(xp1.ve)[$&k2, $&nm1])
let ve_m1 = mean(v(xm1.ve)[$&k2, $&nm1])
let ve_p7 = mean(v(xp7.ve)[$&k2, $&nm1])
let ve_m7 = mean(v(xm7.ve)[$&k2, $&nm1])

foreach c p1 m1 p7 m7
  let hi = v(osc_$c) gt vh
  let ih = integ(hi)
  let din_$c = 100*(ih[$&nm1] - ih[$&k1])/40n
  let hi = v(clk_$c) gt vh
  let ih = integ(hi)
  let da = 100*(ih[$&k2] - ih[$&k1])/20n
  let db = 100*(ih[$&nm1] - ih[$&k2])/20n
  if abs(da - db) gt 0.2
    echo "not settled with osc skew $c: $&da then $&db"
    set fail = 1
  end
  let dout_$c = db
  let vef_$c = ve_$c
end

* span: the control voltage and correction at the two pinned ends
let ve_min = vef_p7
let ve_max = vef_m7
let corr_down = (dout_p7 - din_p7)*20
let corr_up = (dout_m7 - din_m7)*20

* An end that the loop still corrects to within 2 points of 50% is not the end of the span.
if (abs(dout_p7 - 50) lt 2) or (abs(dout_m7 - 50) lt 2)
  echo "span end not reached: $&dout_p7 and $&dout_m7 at +-700 ps"
  quit 1
end
echo "ve_min_v = $&ve_min"
echo "ve_max_v = $&ve_max"
echo "correction_min_ps = $&corr_down"
echo "correction_max_ps = $&corr_up"

* the two 100 ps cases against that span
foreach c p1 m1
  let d = dout_$c
  let di = din_$c
  let ve = vef_$c
  let pos = 100*(ve - ve_min)/(ve_max - ve_min)
  echo "duty_in_pct_$c = $&di"
  echo "duty_pct_$c = $&d"
  echo "ve_v_$c = $&ve"
  echo "ve_span_pos_pct_$c = $&pos"
end

if $fail eq 1
  quit 1
end
.endc
.end
