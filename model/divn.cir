* REDMUL model: divn, the divide-by-N counter and the window (doc/blocks.md, steps 1-4).
* Ports as doc/blocks.md (vdd, vss dropped: XSPICE digital); osc clocks nothing here.
*  1. a 5-bit counter advances on each falling edge of e1v (rising edge of A) and is
*     loaded with 0 while win is high: the injected edge counts as the first.
*     armed = (count = N - 1), N latched from nsel when win rises.
*  2. win is set on the rising edge of e1v (falling edge of A) when armed: the Nth
*     falling edge of A. en_fb = en_ref = 0: A parked low.
*  3. en_ref is set only while win is high and refd is low (a latch).
*  4. win is cleared when e1v is low while en_ref is high, and fbv is high.
.subckt divn osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win

* N code latched when the window opens (N taken at terminal count only)
a_l0 nsel0 win NULL NULL nl0 NULL div_dff
a_l1 nsel1 win NULL NULL nl1 NULL div_dff
a_l2 nsel2 win NULL NULL nl2 NULL div_dff

* N - 1 for codes 0..7 (N = 4 5 8 10 16 20, 6-7 as 20): bit strings, code 0 first
a_m0 [nl0 nl1 nl2] m0 div_m0
a_m1 [nl0 nl1 nl2] m1 div_m1
a_m2 [nl0 nl1 nl2] m2 div_m2
a_m3 [nl0 nl1 nl2] m3 div_m3
a_m4 [nl0 nl1 nl2] m4 div_m4
.model div_m0 d_lut(table_values="10111111" rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_m1 d_lut(table_values="10101111" rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_m2 d_lut(table_values="01101000" rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_m3 d_lut(table_values="00011000" rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_m4 d_lut(table_values="00000111" rise_delay={t_gate} fall_delay={t_gate} input_load=0)

* counter: clocked on the falling edge of e1v, next = (count + 1) and not win
a_ck  e1v ck div_inv
a_c0  d0 ck NULL NULL c0 NULL div_dff
a_c1  d1 ck NULL NULL c1 NULL div_dff
a_c2  d2 ck NULL NULL c2 NULL div_dff
a_c3  d3 ck NULL NULL c3 NULL div_dff
a_c4  d4 ck NULL NULL c4 NULL div_dff
a_s0  c0 s0 div_inv
a_k1  [c0 c1] k1 div_and
a_k2  [c0 c1 c2] k2 div_and
a_k3  [c0 c1 c2 c3] k3 div_and
a_s1  [c1 c0] s1 div_xor
a_s2  [c2 k1] s2 div_xor
a_s3  [c3 k2] s3 div_xor
a_s4  [c4 k3] s4 div_xor
a_d0  [s0 nwin] d0 div_and
a_d1  [s1 nwin] d1 div_and
a_d2  [s2 nwin] d2 div_and
a_d3  [s3 nwin] d3 div_and
a_d4  [s4 nwin] d4 div_and

* armed = (count = N - 1)
a_q0  [c0 m0] q0 div_xnor
a_q1  [c1 m1] q1 div_xnor
a_q2  [c2 m2] q2 div_xnor
a_q3  [c3 m3] q3 div_xnor
a_q4  [c4 m4] q4 div_xnor
a_arm [q0 q1 q2 q3 q4] armed div_and

* window: set on e1v rising when armed, cleared by the hand-back
a_win armed e1v NULL clr win nwin div_dff
a_efb nwin en_fb div_buf

* en_ref latch: set while win high and refd low, reset while win low
a_nr   refd nrefd div_inv
a_sr   [win nrefd] sref div_and
a_one  one div_one
a_enr  sref nwin one NULL NULL en_ref NULL div_sr

* hand-back: injected edge seen at e1 (e1v low) while en_ref, and fbv high
a_ne1 e1v ne1v div_inv
a_clr [ne1v en_ref fbv] clr div_and

.model div_inv  d_inverter(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_buf  d_buffer(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_and  d_and(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_xor  d_xor(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_xnor d_xnor(rise_delay={t_gate} fall_delay={t_gate} input_load=0)
.model div_one  d_pullup(load=0)
.model div_dff  d_dff(clk_delay={t_cq} set_delay={t_cq} reset_delay={t_cq}
+ rise_delay=1p fall_delay=1p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model div_sr   d_srlatch(sr_delay={t_gate} enable_delay={t_gate} set_delay={t_gate}
+ reset_delay={t_gate} rise_delay=1p fall_delay=1p ic=0 sr_load=0 enable_load=0
+ set_load=0 reset_load=0)
.ends divn
