* Supply ripple to period jitter at 500 MHz

* Two circuits share the deck and never run together: params pm and pf power one or the other.
* The MDLL is the IP's line and divider path: bias, regulator, reference buffer, the reference delay
* on its quiet rail into the input mux, band 0 of the line, tap mux, inverter, the three level
* shifters, divn and obuf, with the detector's input gates and its decap on vreg as its load. The
* pump is off: vctrl is held on the loop filter's 6 pF, set through 10 GOhm (60 ms) from the bench.
* The free ring is the same line with en_fb held high and the divider's inputs as capacitors, with
* vctrl through 1 kOhm onto a 4 pF stand-in. Both drive the line driver (clkbuf_16 on a supply of
* its own, 1 pF and 30 fF on its output). The ripple, 20 mV peak at 5 MHz, rides on the powered
* circuit's vdd from tr0. As it stands the deck trims the free ring to 500 MHz; tb/ripple.py runs
* it so and then runs the MDLL from the trimmed vctrl (params pm, pf, amp, tref and n0-n2).

.include ip/mux_in.spice
.include ip/vcdl.spice
.include ip/mux_tap.spice
.include ip/inv.spice
.include ip/divn.spice
.include ip/refbuf.spice
.include ip/refdly.spice
.include ip/obuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param pm=0 pf=1 amp=0 tr0=1 vc=1.0 tref=20n n0=1 n1=1 n2=0

* supplies
Vddm vddm 0 sin({pm*vdd} {pm*amp} 5meg {tr0})
Vddf vddf 0 sin({pf*vdd} {pf*amp} 5meg {tr0})
Vddl vddl 0 {vdd}

* ---- MDLL: codes through 200 ohm, reference through 50 ohm with 200 ps edges
Ven  ens 0 {pm*vdd}
Ren  ens en 200
Rb0  band0 0 200
Rb1  band1 0 200
Vn0  n0s 0 {pm*n0*vdd}
Rn0  n0s nsel0 200
Vn1  n1s 0 {pm*n1*vdd}
Rn1  n1s nsel1 200
Vn2  n2s 0 {pm*n2*vdd}
Rn2  n2s nsel2 200
Vref refs 0 pulse(0 {pm*vdd} 2n 200p 200p {tref/2 - 200p} {tref})
Rref refs ref_in 50
Cpad ref_in 0 50f

* bias, regulator, loop filter capacitor (pump off)
Xbias vddm 0 en vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Cw_prlo pre_lo 0 3f
Cw_prv  pre_v  0 3f
Cw_prhi pre_hi 0 3f
Xreg  vddm 0 vctrl vcas ibias vreg reg
XCL   0 vctrl sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 m=4
Vhold vhs 0 {vc}
Rhold vhs vctrl 10G

* reference, and its delay into the mux on the quiet rail
Xrefbuf vddm 0 ref_in ref_clk refd refbuf
Xrefdly vddm 0 vbn ref_in refm refdly
Clogic  ref_clk 0 20f

* the ring
Xmuxin  vreg 0 refm fb en_ref en_fb A mux_in
Xline   vreg 0 vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl
Xmuxtap vreg 0 tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap
Xinv    vreg 0 T fb inv

* level shifters, divider, output
Xe1b    vreg 0 e1 e1b invl
Xls_osc vddm vreg 0 T Tb osc ls
Xls_e1  vddm vreg 0 e1 e1b e1v ls
Xls_fb  vddm vreg 0 fb T fbv ls
Xdivn   vddm 0 osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win divn
Xobuf   vddm 0 osc clkm obuf
Xdrvm   clkm 0 0 vddl vddl drvm sky130_fd_sc_hd__clkbuf_16
Cdrvm   drvm 0 1.03p

* the detector's input gates and its decap on vreg
Xpdr vreg 0 refm vreg vreg pdrn nand3l
XCpd vreg 0 sky130_fd_pr__cap_mim_m3_1 W=44 L=44
Xpdf vreg 0 fb vreg 0 0 pdfn muxfb
Xpdw vreg 0 win vreg vreg pdwn nand3l
Cpdrn pdrn 0 2f
Cpdfn pdfn 0 2f
Cpdwn pdwn 0 2f

* wire estimates, as in redmul_ana
Cw_refd   refd   0 4f
Cw_refin  ref_in 0 2f
Cw_refm   refm   0 5f
Cw_fb     fb     0 3f
Cw_T      T      0 2f
Cw_Tb     Tb     0 2f
Cw_e1b    e1b    0 1f
Cw_osc    osc    0 5f
Cw_e1v    e1v    0 3f
Cw_fbv    fbv    0 3f
Cw_en_fb  en_fb  0 4f
Cw_en_ref en_ref 0 4f
Cw_win    win    0 5f
Cw_vbn    vbn    0 10f
Cw_ib     ibias  0 3f
Cw_vcas   vcas   0 3f
Cw_clkm   clkm   0 5f

* ---- free ring: the same path with en_fb high and the reference low
Venf  ensf 0 {pf*vdd}
Renf  ensf enf 1k
Xbiasf vddf 0 enf vbpf vbnf ibiasf vcasf pre_lof pre_vf pre_hif bias
Cprlof pre_lof 0 3f
Cprvf  pre_vf  0 3f
Cprhif pre_hif 0 3f
Vcf   vcfs 0 {pf*vc}
Rcf   vcfs vctrlf 1k
Clpff vctrlf 0 4p
Xregf vddf 0 vctrlf vcasf ibiasf vregf reg
Vfbf  enfbs 0 pwl(0 0 0.5n 0 0.55n {pf*vdd})
Rfbf  enfbs en_fbf 1k
Rerf  en_reff 0 1k
Rrdf  refdf 0 1k
Rb0f  band0f 0 1k
Rb1f  band1f 0 1k
Xmuxf  vregf 0 refdf fbf en_reff en_fbf Af mux_in
Xlinef vregf 0 vbnf Af e1f tap1f tap3f tap5f tap9f band0f band1f vcdl
Xtapf  vregf 0 tap1f tap3f tap5f tap9f band0f band1f Tf Tbf mux_tap
Xinvf  vregf 0 Tf fbf inv
Xe1bf  vregf 0 e1f e1bf invl
Xlse1f vddf vregf 0 e1f e1bf e1vf ls
Xlsfbf vddf vregf 0 fbf Tf fbvf ls
Xlsosf vddf vregf 0 Tf Tbf oscf ls
Xobuff vddf 0 oscf clkf obuf
Xdrvf  clkf 0 0 vddl vddl drvf sky130_fd_sc_hd__clkbuf_16
Cdrvf  drvf 0 1.03p
Xpdff  vregf 0 fbf vregf 0 0 pdffn muxfb
XCpdf  vregf 0 sky130_fd_pr__cap_mim_m3_1 W=44 L=44
Cpdffn pdffn 0 2f
Ce1vf  e1vf 0 14f $ divn's clock inputs
Cfbvf  fbvf 0 3f  $ divn's hand-back gate
Cw_Af     Af     0 2f
Cw_Tf     Tf     0 2f
Cw_Tbf    Tbf    0 2f
Cw_fbf    fbf    0 3f
Cw_e1bf   e1bf   0 1f
Cw_e1vf   e1vf   0 3f
Cw_fbvf   fbvf   0 3f
Cw_oscf   oscf   0 5f
Cw_clkf   clkf   0 5f

* start obuf's duty loops near their working point, as the duty bench does
.ic v(xobuf.ve)=0.8 v(xobuff.ve)=0.8

* Hold obuf's averaging node at mid-rail for the operating point. The kit's xhigh_po body
* resistance falls through zero above about 200 V across it, so a node set only through one has a
* false solution near 1e15 V, and a change elsewhere in the deck can lead the solver there.
.ic v(xobuf.avg)=0.9 v(xobuff.avg)=0.9

.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15
.control
set num_threads=1
op
let x = v(vddf)
set vdd0 = "$&x"
destroy all
let vhd = $vdd0/2

* ---- free ring: trim vctrl to 500 MHz by secant steps on T's rising crossings after 12 ns
setplot const
let vcs = 0*vector(9)
let fs = 0*vector(9)
let vhi = $vdd0 - 0.25
let vcs[0] = 1.0
set done = 0
foreach i 0 1 2 3 4 5 6 7
  if $done eq 0
    let x = vcs[$i]
    set vci = "$&x"
    alterparam vc = $vci
    reset
    tran 5p 26n 0 5p
    let vh = v(vregf)[length(v(vregf))-1]/2
    let n = length(time)
    let nm = n - 1
    let nm2 = n - 2
    let hi = v(tf) gt vh
    let rr = hi[1,$&nm] * (1 - hi[0,$&nm2]) * (time[1,$&nm] gt 12n)
    let tt1 = time[1,$&nm]
    let nr = mean(rr)*nm
    let fi = 0
    if nr ge 3
      let t0 = vecmin(tt1*rr + 1*(1 - rr))
      let fi = (nr - 1)/(vecmax(tt1*rr) - t0)/1e6
    end
    set f_s = "$&fi"
    echo "trim step $i vctrl $vci f_mhz $f_s"
    destroy all
    setplot const
    let fs[$i] = $f_s
    if abs(fs[$i] - 500) lt 0.5
      set done = 1
      set vlock = $vci
    end

    * next vctrl: from 800 MHz/V after the first run, then the secant; a dead ring steps up
    let ip = $i + 1
    let v1 = vcs[$i]
    let f1 = fs[$i]
    let vn = v1 + (500 - f1)/800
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
if $done eq 0
  echo "trim did not reach 500 MHz within 0.5 MHz in 8 runs"
  quit 1
end
echo "vctrl_500_v = $vlock"
quit
.endc
.end
