* Output buffer duty loop step response

* obuf at 500 MHz from osc through 2 kOhm (the ls output) into the line driver (clkbuf_16, 30 fF
* of wire, 1 pF). osc runs at 50% duty, then 52% from t1, 50% from t2 and 48% from t3: three steps
* of 2 points (40 ps of falling edge). The control voltage starts at 0.9 V.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/obuf.spice
.param tper=2n tedge=60p
.param t1={0.5n + 80*tper + 0.75*tper} t2={t1 + 50*tper} t3={t2 + 50*tper}

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* Switch between three pulse trains while all three are low, so that no edge is cut.
Vpa pa 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge} {tper})
Vpb pb 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge+40p} {tper})
Vpc pc 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge-40p} {tper})
Bos os 0 v = time < t1 ? v(pa) : (time < t2 ? v(pb) : (time < t3 ? v(pa) : v(pc)))
Ros os osc 2k
Cw_osc osc 0 5f

* buffer and its load
Xdut vdd 0 osc clk_out obuf
Cw_out clk_out 0 30f
Xdrv clk_out 0 0 vddl vddl pad sky130_fd_sc_hd__clkbuf_16
Cpad pad 0 1p

.ic v(xdut.ve)=0.9 v(xdut.vez)=0.9

.option method=trap
.control
set num_threads=1
set fail = 0

* Run to 100 periods past t3 in steps of at most 5 ps. The duty of clk_out is read in a window
* one period long that slides in 1 ps steps, from the integral of clk_out above vdd/2.
tran 1p 464n 0 5p
let vs0 = v(xdut.ve)[0]
echo "start: ve from $&vs0 V"
if abs(vs0 - 0.9) gt 0.05
  echo "operating point lost the start"
  quit 1
end
linearize v(clk_out) v(vdd) v(xdut.ve)
let tp = 2n
let vh = v(vdd)[0]/2
let n = length(time)
let np = 2000
let nw = n - np - 1
let nm1 = n - 1
let hi = v(clk_out) gt vh
let ih = integ(hi)
let d = 100*(ih[$&np, $&nm1] - ih[0, $&nw])/tp
let tw = time[0, $&nw]
let ve = v(xdut.ve)

* Judge each step over the windows that lie wholly after it: the peak against the level before,
* the overshoot past the final level, and the end of the last window more than 0.2 points off.
let ts = vector(4)
let ts[0] = 0.5n
let ts[1] = 0.5n + 80.75*tp
let ts[2] = ts[1] + 100n
let ts[3] = ts[2] + 100n
let sgn = vector(4)
let sgn[1] = 1
let sgn[2] = -1
let sgn[3] = -1
foreach s 1 2 3
  let ta = ts[$s]
  let tb = ta + 100n - tp
  let kp0 = floor((ta - 20n - tp)/1p)
  let kp1 = floor((ta - tp)/1p)
  let ka = floor(ta/1p) + 1
  let kb = floor(tb/1p)
  let kf0 = kb - 20000
  let kt0 = kf0 - 10000
  let dpre = mean(d[$&kp0, $&kp1])
  let seg = d[$&ka, $&kb]
  let tseg = tw[$&ka, $&kb]
  let dfin = mean(d[$&kf0, $&kb])
  let dtail = mean(d[$&kt0, $&kf0])
  if abs(dfin - dtail) gt 0.1
    echo "step $s not settled: $&dtail then $&dfin"
    set fail = 1
  end
  let sg = sgn[$s]
  let peak = sg*(vecmax(sg*seg) - sg*dpre)
  let over = 100*(sg*dfin - vecmin(sg*seg))/2
  let bad = abs(seg - dfin) gt 0.2
  let tbad = vecmax(bad*tseg)
  let tset = 1e9*(tbad + tp - ta)
  let vmove = 1000*(ve[$&kb] - ve[$&kp1])
  echo "step_duty_before_pct_$s = $&dpre"
  echo "step_peak_pct_$s = $&peak"
  echo "step_final_pct_$s = $&dfin"
  echo "step_overshoot_pct_$s = $&over"
  echo "step_settle_ns_$s = $&tset"
  echo "step_ve_move_mv_$s = $&vmove"
end

if $fail eq 1
  quit 1
end
.endc
.end
