* divn bench: divider, park and reference window, with mux_in on a vreg source as the ring's input
*
* divn, refbuf, the reference delay (refdly, on its quiet rail, with the bias block for its sink)
* and mux_in are the IP's; the rest of the ring
* is bench stimulus: fb = !A a lossless-line delay later (half period D less dmux, the mux's and the
* stand-in's own delays), T = !fb at the same time, each a smooth vreg-level source through 1 kohm
* into 20 fF, and fbv from
* the kit-level ls fed fb and T, as in the analog top. ref_in comes through 50 ohm with 300 ps edges.
* The stand-in takes about 0.6 ns from A's rise to fb's fall where the transistor ring at 500 MHz
* takes 0.72 ns, and its vreg is 0.95 V against 1.01 V there: the hold and release margins read
* 150-300 ps less than in the whole loop.
*
* Runs (one deck): ring 500 MHz with N = 10 from 50 MHz, N = 4 from 125 MHz, N = 20 from 25 MHz;
* N = 10 with the ring 3% slow and 3% fast, each from the power-up state to its third window;
* then the top counting frequency: fb a free clock (refd low) with N = 20, swept up in 300 MHz
* steps from 0.7 GHz until a count between windows is not 20.
* Prints per run: count_min_*, count_max_* (A's rising edges between window openings, must be N),
* wrap_edges_* (A's rising edges before the first window), and the delays and margins of the
* window path, least over the windows after the first:
*   park_ps_*              fb's Nth fall to en_fb low at the mux (en_fb at vreg/2)
*   park_margin_ps_*       en_fb low to fb's next rise, the compared edge
*   enref_set_ps_*         en_fb low to en_ref high (refd low)
*   ref_after_enref_ps_*   en_ref high (vreg/2) to the reference edge at the mux (refm)
*   hold_before_fb_ps_*    the mux's hold of A (nf low) to fb's first fall after the injection
*   release_before_fb_ps_* the reference let go (nr high) to that fall
*   handback_ps_*          that fall to en_fb high (the divider's hand-back)
*   ring_period_ns_*       the stand-in's free period
* power_mw (divn, N = 10, 500 MHz), refbuf_power_mw, refbuf_delay_ps (ref_in to refd, 50 MHz),
* refd_to_refm_ps (the reference delay), top_count_ghz.
.option method=trap

.param nb0=1 nb1=1 nb2=0 fref=50e6 dring=1n sel=0 fck=1e9
.param vregb=0.95
.param dmux=445p
.param tdl={dring-dmux}

* supplies: divn and refbuf on their own sources for power
Vddd vddd 0 {vdd}
Vddr vddr 0 {vdd}
Vdd  vdd  0 {vdd}
Vreg vreg 0 {vregb}

.include ip/mux_in.spice
.include ip/divn.spice
.include ip/refbuf.spice
.include ip/refdly.spice
.include ip/bias.spice
Xdut vddd 0 osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win divn
Xref vddr 0 ref_in ref_clk refd refbuf
Xrdl vdd 0 vbn ref_in refm refdly
Xbias vdd 0 vdd vbp vbn ibias vcas pre_lo pre_v pre_hi bias
Xmux vreg 0 refm fb en_ref en_fb a mux_in
Xls  vdd vreg 0 fb tt fbv ls
Re1v e1v 0 10k
Rosc osc 0 10k

* loads: mux_in's gates and the inter-block wire (as the analog top estimates), pd, the logic
Cl_enfb  en_fb  0 5f
Cl_enref en_ref 0 5f
Cl_win   win    0 12f
Cl_refd  refd   0 6f
Cl_refm  refm   0 8f
Cl_rclk  ref_clk 0 40f
Cl_a     a      0 20f
Cw_vbn   vbn    0 10f
Cw_fbv   fbv    0 3f

* reference: 50 ohm source with 300 ps edges; held low in the free-clock runs
Vref refs 0 pulse(0 {vdd*(1-sel)} 5n 300p 300p {0.5/fref-300p} {1/fref})
Rref refs ref_in 50

* N code from the logic, static, through 1 kohm
Vn0 ns0 0 {vdd*nb0}
Vn1 ns1 0 {vdd*nb1}
Vn2 ns2 0 {vdd*nb2}
Rn0 ns0 nsel0 1k
Rn1 ns1 nsel1 1k
Rn2 ns2 nsel2 1k

* ring stand-in: kick holds fb low for the first ns, then the ring starts from the power-up state;
* sel = 1 makes fb a free clock
Vkick kick 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vck ck 0 pulse(0 {vregb} 1n 30p 30p {0.5/fck-30p} {1/fck})
Eab ab 0 a 0 1
Tl ab 0 ad 0 z0=50 td={tdl}
Rtl ad 0 50
Bfb fbi 0 V = (sel > 0.5) ? v(ck) : {vregb}*0.5*(1-tanh((v(ad)-{vregb/2})/0.02))*(1-0.5*(1+tanh((v(kick)-0.9)/0.02)))
Rfb fbi fb 1k
Cfb fb 0 20f
Btt tti 0 V = {vregb} - v(fbi)
Rtt tti tt 1k
Ctt tt 0 20f

.control
set noaskquit
* vectors the sweep uses after each tran are made here, in the constant plot, so they outlive each run
let fstep = 0.7e9
let ftop = 0
let fok = 1
let fck = 0
let fghz = 0
let c1 = 0
let c2 = 0
let t3 = -1
let t4 = -1
let t5 = -1
let fe = vector(400)*0
let tw = vector(40)*0
let rr = vector(40)*0
let hb = vector(40)*0
let mb = vector(40)*0
let scen = 1
while scen <= 5
  if scen = 1
    set sname = n10
    alterparam nb0=1
    alterparam nb1=1
    alterparam nb2=0
    alterparam fref=50e6
    alterparam dring=1n
    let tstop = 110n
    let nexp = 10
  end
  if scen = 2
    set sname = n4
    alterparam nb0=0
    alterparam nb1=0
    alterparam nb2=0
    alterparam fref=125e6
    alterparam dring=1n
    let tstop = 84n
    let nexp = 4
  end
  if scen = 3
    set sname = n20
    alterparam nb0=1
    alterparam nb1=0
    alterparam nb2=1
    alterparam fref=25e6
    alterparam dring=1n
    let tstop = 214n
    let nexp = 20
  end
  if scen = 4
    set sname = slow3
    alterparam nb0=1
    alterparam nb1=1
    alterparam nb2=0
    alterparam fref=50e6
    alterparam dring=1.03n
    let tstop = 154n
    let nexp = 10
  end
  if scen = 5
    set sname = fast3
    alterparam nb0=1
    alterparam nb1=1
    alterparam nb2=0
    alterparam fref=50e6
    alterparam dring=0.97n
    let tstop = 110n
    let nexp = 10
  end
  reset
  tran 2p $&tstop 0 5p
  let vh = v(vdd)[0]/2
  let vq = v(vreg)[0]/2
  * window openings
  let nw = 0
  let k = 1
  while k <= 30
    let tk = -1
    meas tran tk when v(win)=vh rise=$&k
    if tk < 0
      break
    end
    let tw[nw] = tk
    let nw = nw + 1
    let k = k + 1
  end
  * rising edges of A
  let nf = 0
  let k = 1
  while k <= 399
    let tk = -1
    meas tran tk when v(a)=vq rise=$&k
    if tk < 0
      break
    end
    let fe[nf] = tk
    let nf = nf + 1
    let k = k + 1
  end
  * edges before the first window, counts between windows
  let wrap = 0
  let j = 0
  while j < nf
    if fe[j] < tw[0]
      let wrap = wrap + 1
    end
    let j = j + 1
  end
  let cmin = 999
  let cmax = -1
  let w = 1
  while w < nw
    let cnt = 0
    let j = 0
    while j < nf
      if fe[j] > tw[w-1]
        if fe[j] < tw[w]
          let cnt = cnt + 1
        end
      end
      let j = j + 1
    end
    if cnt < cmin
      let cmin = cnt
    end
    if cnt > cmax
      let cmax = cnt
    end
    let w = w + 1
  end
  if nw < 3
    let cmin = -1
    let cmax = -1
  end
  * delays and margins of every complete window after the first
  let mpk = 1
  let mpm = 1
  let mes = 1
  let mref = 1
  let mhold = 1
  let mrel = 1
  let mhb = -1
  let w = 1
  while w < nw - 1
    let t0 = tw[w] - 1.5e-9
    let tpk = -1
    meas tran tpk when v(en_fb)=vq fall=1 from=$&t0
    let tfrom = tpk - 3e-9
    let tfn = -1
    let tfx = -1
    meas tran tfn when v(fb)=vq fall=1 from=$&tfrom
    meas tran tfx when v(fb)=vq fall=2 from=$&tfrom
    if tfx < tpk
      let tfn = tfx
    end
    let tfr = -1
    meas tran tfr when v(fb)=vq rise=1 from=$&tpk
    let ten = -1
    meas tran ten when v(en_ref)=vq rise=1 from=$&tpk
    let trm = -1
    meas tran trm when v(refm)=vh rise=1 from=$&ten
    let tfa = -1
    meas tran tfa when v(fb)=vq fall=1 from=$&trm
    let tfrom = tfa - 1.5e-9
    let thold = -1
    let trel = -1
    meas tran thold when v(xmux.nf)=vq fall=1 from=$&tfrom
    meas tran trel when v(xmux.nr)=vq rise=1 from=$&trm
    let thb = -1
    meas tran thb when v(en_fb)=vq rise=1 from=$&tfa
    let a1 = tpk - tfn
    let a2 = tfr - tpk
    let a3 = ten - tpk
    let a4 = trm - ten
    let a5 = tfa - thold
    let a6 = tfa - trel
    let a7 = thb - tfa
    if w = 1
      let mpk = a1
      let mes = a3
      let mhb = a7
    end
    if a1 > mpk
      let mpk = a1
    end
    if a3 > mes
      let mes = a3
    end
    if a7 > mhb
      let mhb = a7
    end
    if a2 < mpm
      let mpm = a2
    end
    if a4 < mref
      let mref = a4
    end
    if a5 < mhold
      let mhold = a5
    end
    if a6 < mrel
      let mrel = a6
    end
    let w = w + 1
  end
  if nw < 3
    let mpk = -1
    let mpm = -1
    let mes = -1
    let mref = -1
    let mhold = -1
    let mrel = -1
    let mhb = -1
  end
  * free-running period of the stand-in: two periods of A after the second window's hand-back
  let tper = -1
  if nw > 2
    let t0 = tw[1] + 4e-9
    let ta = -1
    let tb = -1
    meas tran ta when v(a)=vq rise=2 from=$&t0
    meas tran tb when v(a)=vq rise=4 from=$&t0
    let tper = (tb - ta)/2
  end
  let v1 = mpk*1e12
  let v2 = mpm*1e12
  let v3 = mes*1e12
  let v4 = mref*1e12
  let v5 = mhold*1e12
  let v6 = mrel*1e12
  let v7 = mhb*1e12
  let tper_ns = tper*1e9
  echo count_min_$sname = $&cmin
  echo count_max_$sname = $&cmax
  echo wrap_edges_$sname = $&wrap
  echo park_ps_$sname = $&v1
  echo park_margin_ps_$sname = $&v2
  echo enref_set_ps_$sname = $&v3
  echo ref_after_enref_ps_$sname = $&v4
  echo hold_before_fb_ps_$sname = $&v5
  echo release_before_fb_ps_$sname = $&v6
  echo handback_ps_$sname = $&v7
  echo ring_period_ns_$sname = $&tper_ns
  if scen = 1
    let pw = -1
    if nw > 2
      let t0 = tw[0]
      let t1 = tw[2]
      meas tran idd avg i(Vddd) from=$&t0 to=$&t1
      let pw = -idd*v(vdd)[0]*1e3
    end
    echo power_mw = $&pw
    let pr = -1
    if nw > 2
      meas tran irb avg i(Vddr) from=$&t0 to=$&t1
      let pr = -irb*v(vdd)[0]*1e3
    end
    echo refbuf_power_mw = $&pr
    let tri = -1
    let trd = -1
    meas tran tri when v(ref_in)=vh rise=2
    meas tran trd when v(refd)=vh rise=2
    let rbd = (trd - tri)*1e12
    echo refbuf_delay_ps = $&rbd
    let trm2 = -1
    meas tran trm2 when v(refm)=vh rise=2
    let rmd = (trm2 - trd)*1e12
    echo refd_to_refm_ps = $&rmd
  end
  let scen = scen + 1
end

* top counting frequency: fb a free clock, refd low, N = 20
alterparam sel=1
alterparam nb0=1
alterparam nb1=0
alterparam nb2=1
while fok > 0.5
  let fck = fstep
  alterparam fck=$&fck
  reset
  let tstop = 110/fck
  let tmax = 0.05/fck
  tran 2p $&tstop 0 $&tmax
  let vh = v(vdd)[0]/2
  let t3 = -1
  let t4 = -1
  let t5 = -1
  meas tran t3 when v(win)=vh rise=2
  meas tran t4 when v(win)=vh rise=3
  meas tran t5 when v(win)=vh rise=4
  let c1 = (t4 - t3)*fck
  let c2 = (t5 - t4)*fck
  let fok = 0
  if t3 > 0
    if t5 > t4
      if abs(c1 - 20) < 0.5
        if abs(c2 - 20) < 0.5
          let fok = 1
        end
      end
    end
  end
  let fghz = fck/1e9
  echo free clock $&fghz GHz: windows every $&c1 and $&c2 clocks
  if fok > 0.5
    let ftop = fck
  end
  let fstep = fstep + 0.3e9
  if fstep > 3.05e9
    break
  end
end
let ftop_ghz = ftop/1e9
echo top_count_ghz = $&ftop_ghz
.endc
.end
