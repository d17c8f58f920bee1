* obuf bench: osc at 500 MHz, 50% duty, 60 ps edges from a 2 kohm source (the ls output), into obuf,
* then 30 fF of wire and the kit's sky130_fd_sc_hd__clkbuf_16 driving 1 pF. The clkbuf_16 has its
* own supply source, so only obuf's power is counted.
* The duty loop starts from where the operating point leaves it and settles within about 100 ns,
* so the figures are taken from the 100th period on.
* Prints: delay_ps (osc to clk_out, mean of rise and fall), duty_pct at clk_out, duty_out_pct at the
* clkbuf_16 output, duty_in_pct (osc as driven), power_mw (obuf's supply).
.option method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/obuf.spice
.param tper=2n tedge=60p
Vddo vddo 0 {vdd}
Vddl vddl 0 {vdd}
Vdd  vdd  0 {vdd}
Vosc os 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tper/2-tedge} {tper})
Ros os osc 2k
Cw_osc osc 0 5f $ wire estimate, ls to obuf (divn's branch included)
Xdut vddo 0 osc clk_out obuf
Cw_out clk_out 0 30f $ wire estimate, obuf to the line driver
Xdrv clk_out 0 0 vddl vddl pad sky130_fd_sc_hd__clkbuf_16
Cpad pad 0 1p
.control
tran 1p 240n 0 2p
let vh = v(vdd)[0]/2
meas tran r1 when v(osc)=vh rise=100
meas tran f1 when v(osc)=vh fall=100
meas tran r2 when v(osc)=vh rise=105
meas tran f2 when v(osc)=vh fall=105
meas tran ro1 when v(clk_out)=vh rise=100
meas tran fo1 when v(clk_out)=vh fall=100
meas tran ro2 when v(clk_out)=vh rise=105
meas tran fo2 when v(clk_out)=vh fall=105
meas tran rp1 when v(pad)=vh rise=100
meas tran fp1 when v(pad)=vh fall=100
meas tran rp2 when v(pad)=vh rise=105
meas tran fp2 when v(pad)=vh fall=105
let per = (r2 - r1)/5
let duty_in_pct = 100*(f1 - r1)/per
let duty_pct = 100*(fo1 - ro1)/per
let duty_out_pct = 100*(fp1 - rp1)/per
let delay_ps = 1e12*((ro1 - r1) + (fo1 - f1))/2
let t0 = r1
meas tran iob avg i(Vddo) from=$&t0 to=$&r2
let power_mw = -iob*v(vdd)[0]*1e3
meas tran trise trig v(clk_out) val=0.36 rise=100 targ v(clk_out) val=1.44 rise=100
let edge_ps = trise*1e12
echo delay_ps = $&delay_ps
echo duty_pct = $&duty_pct
echo duty_out_pct = $&duty_out_pct
echo duty_in_pct = $&duty_in_pct
echo power_mw = $&power_mw
echo edge_ps = $&edge_ps
.endc
.end
