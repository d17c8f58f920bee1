* divn bench: the divider and window of divn, with refbuf squaring the reference, in front of a
* stand-in for the ring (mux_in, line, inv and the three level shifters), so that divn sees osc, e1v,
* fbv and refd as the ring gives them and the ring answers en_fb and en_ref as mux_in would.
*
* The stand-in is bench stimulus, not IP: A = fb.en_fb + refd.en_ref (smooth logic, thresholds of a
* vreg gate at 0.45 V for the enables and refd), a 20 ps mux edge, a lossless-line delay to fb
* (half period D), and e1v = !A after 150 ps, fbv = fb after 120 ps, osc = !fbv, each through a
* 2 kohm source (a level shifter's output) into its wire. ref_in comes through 50 ohm with 300 ps edges.
*
* Runs (one deck): ring 500 MHz with N = 10 from 50 MHz, N = 4 from 125 MHz, N = 20 from 25 MHz;
* N = 10 with the ring 3% slow and 3% fast, each from divn's power-up state to its third window;
* then the top counting frequency: e1v a free clock (fbv high, refd low) with N = 20, swept up in
* 300 MHz steps from 0.7 GHz until a count between windows is not 20.
* Prints per run: count_min_*, count_max_* (e1v falling edges between window openings, must be N),
* wrap_edges_* (edges before the first window from the power-up state, at most 32 + N),
* ref_after_enref_ps_* (reference edge after en_ref rose; negative: the edge raced en_ref),
* handback_before_fb_ps_* (en_ref off, at the mux threshold 0.45 V, before fb falls),
* mbb_ps_* (en_fb on before en_ref off), ring_period_ns_* (the stand-in's free period);
* power_mw (divn, N = 10, 500 MHz), refbuf_power_mw and refbuf_delay_ps (ref_in to refd, 50 MHz);
* top_count_ghz.
.option method=trap

.param nb0=1 nb1=1 nb2=0 fref=50e6 dring=1n sel=0 fck=1e9
.param dov=28p
.param tdl={dring-dov}

* supplies: divn and refbuf on their own sources for power
Vddd vddd 0 {vdd}
Vddr vddr 0 {vdd}
Vdd  vdd  0 {vdd}

.include ip/divn.spice
Xdut vddd 0 osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win divn
Xref vddr 0 ref_in ref_clk refd refbuf

* loads: mux_in gates and the inter-block wire (as the analog top estimates), pd, the logic
Cl_enfb  en_fb  0 8f
Cl_enref en_ref 0 8f
Cl_win   win    0 12f
Cl_refd  refd   0 12f
Cl_rclk  ref_clk 0 40f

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

* ring stand-in; kick holds A high for the first ns, then the ring starts from divn's power-up state
Vkick kick 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Ba ai 0 V = {vdd}*(1-(1-0.25*(1+tanh((v(fb)-0.9)/0.02))*(1+tanh((v(en_fb)-0.45)/0.02)))*(1-0.25*(1+tanh((v(refd)-0.45)/0.02))*(1+tanh((v(en_ref)-0.45)/0.02)))*(1-0.5*(1+tanh((v(kick)-0.9)/0.02))))
Ra ai a 1k
Ca a 0 20f
Eab ab 0 a 0 1
Tl ab 0 ad 0 z0=50 td={tdl}
Rtl ad 0 50
Bfb fbi 0 V = {vdd}*0.5*(1-tanh((v(ad)-0.9)/0.02))
Rfb fbi fb 1k
Cfb fb 0 20f
* e1v: inverted A, 150 ps later (first stage and ls); or a free clock
Vck ck 0 pulse(0 {vdd} 1n 30p 30p {0.5/fck-30p} {1/fck})
Te ab 0 ae 0 z0=50 td=150p
Rte ae 0 50
Be e1i 0 V = (sel > 0.5) ? v(ck) : {vdd}*0.5*(1-tanh((v(ae)-0.9)/0.02))
Re e1i e1v 2k
Cw_e1v e1v 0 5f $ wire estimate, ls to divn
* fbv: fb 120 ps later (ls); high in the free-clock runs
Efb fbb 0 fb 0 1
Tf fbb 0 fvd 0 z0=50 td=120p
Rtf fvd 0 50
Bfv fvi 0 V = (sel > 0.5) ? {vdd} : {vdd}*0.5*(1+tanh((v(fvd)-0.9)/0.02))
Rfv fvi fbv 2k
Cw_fbv fbv 0 5f $ wire estimate, ls to divn
Bos osi 0 V = {vdd}*0.5*(1-tanh((v(fvd)-0.9)/0.02))
Ros osi osc 2k
Cw_osc osc 0 10f $ wire estimate, ls to divn and obuf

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
    let tstop = 154n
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
  * falling edges of e1v
  let nf = 0
  let k = 1
  while k <= 399
    let tk = -1
    meas tran tk when v(e1v)=vh fall=$&k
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
  * margins of every complete window after the first
  let mref = 1
  let mhb = 1
  let mmbb = 1
  let w = 1
  while w < nw - 1
    let t0 = tw[w]
    let ten = -1
    meas tran ten when v(en_ref)=vh rise=1 from=$&t0
    * the reference edge that entered: the first refd rise after en_ref rose, or just before it
    * (a race, printed as a negative margin)
    let tfrom = ten - 0.5e-9
    let trf = -1
    meas tran trf when v(refd)=vh rise=1 from=$&tfrom
    let tfbon = -1
    meas tran tfbon when v(en_fb)=0.45 rise=1 from=$&trf
    let troff = -1
    meas tran troff when v(en_ref)=0.45 fall=1 from=$&trf
    let tfbf = -1
    meas tran tfbf when v(fb)=vh fall=1 from=$&troff
    let a1 = trf - ten
    let a2 = tfbf - troff
    let a3 = troff - tfbon
    if ten < 0
      let a1 = -1
    end
    if trf < 0
      let a1 = -1
    end
    if tfbf < 0
      let a2 = -1
    end
    if troff < 0
      let a2 = -1
      let a3 = -1
    end
    if tfbon < 0
      let a3 = -1
    end
    if a1 < mref
      let mref = a1
    end
    if a2 < mhb
      let mhb = a2
    end
    if a3 < mmbb
      let mmbb = a3
    end
    let w = w + 1
  end
  if nw < 3
    let mref = -1
    let mhb = -1
    let mmbb = -1
  end
  * free-running period of the stand-in: two e1v periods after the second window's hand-back
  let tper = -1
  if nw > 2
    let t0 = tw[1] + 2e-9
    let ta = -1
    let tb = -1
    meas tran ta when v(e1v)=vh fall=2 from=$&t0
    meas tran tb when v(e1v)=vh fall=4 from=$&t0
    let tper = (tb - ta)/2
  end
  let mref_ps = mref*1e12
  let mhb_ps = mhb*1e12
  let mmbb_ps = mmbb*1e12
  let tper_ns = tper*1e9
  echo count_min_$sname = $&cmin
  echo count_max_$sname = $&cmax
  echo wrap_edges_$sname = $&wrap
  echo ref_after_enref_ps_$sname = $&mref_ps
  echo handback_before_fb_ps_$sname = $&mhb_ps
  echo mbb_ps_$sname = $&mmbb_ps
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
  end
  let scen = scen + 1
end

* top counting frequency: e1v a free clock, fbv high, refd low, N = 20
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
