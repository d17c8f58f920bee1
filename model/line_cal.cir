* REDMUL ring model: the free-running ring's half period against the fitted D(vctrl), band 0.
* The ring is released at 1 ns (en_fb rises) and runs free; half period = period / 2 of fb.
* Run from the repository root after make osdi: ngspice -b model/line_cal.cir
* Prints per vctrl the fit and the model's half period (s), the error in percent, and
* line_fit_err_max_pct over the span.
.include params_tt.inc
.option method=trap

Vc  vctrl 0 1.0
Vb0 b0 0 0
Vb1 b1 0 0
Vr  refd 0 0
Ver en_ref 0 0
Vef en_fb 0 pulse(0 1.8 1n 20p 20p 1 2)
Nline vctrl b0 b1 refd en_ref en_fb a e1 t fb 0 line
.model line redmul_line d0_0={line_d0_0} k_0={line_k_0} v0_0={line_v0_0}
+ d0_1={line_d0_1} k_1={line_k_1} v0_1={line_v0_1} d0_2={line_d0_2} k_2={line_k_2}
+ v0_2={line_v0_2} d0_3={line_d0_3} k_3={line_k_3} v0_3={line_v0_3} kr={line_kr}
+ fmux={line_fmux}
* the fit itself, in ns
Bfit fitns 0 V = 1e9 * (line_d0_0 + line_k_0 / (v(vctrl) - line_v0_0))

.control
pre_osdi ../build/osdi/line.osdi
set num_threads=1
let worst = 0
foreach vc 0.65 0.70 0.80 0.90 1.00 1.10 1.20 1.35 1.55
  alter Vc dc = $vc
  tran 1p 40n 0 1p
  meas tran t1 when v(fb)=0.9 rise=3
  meas tran t2 when v(fb)=0.9 rise=7
  let dmodel = (t2 - t1) / 8
  meas tran dfitns avg v(fitns) from=1n to=2n
  let dfit = dfitns * 1e-9
  let err_pct = 100 * (dmodel - dfit) / dfit
  echo vctrl = $vc
  print dfit dmodel err_pct
  if abs(err_pct) > worst
    let worst = abs(err_pct)
  end
  destroy tran1
end
let line_fit_err_max_pct = worst
print line_fit_err_max_pct
.endc
.end
