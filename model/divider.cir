* Divider and window, behavioural
* Counts fb's falls from the hand-back and parks on the Nth. Every delay is fitted from the
* transistor window run of the corner (params_*.inc), measured at mux_in's threshold; each model
* delay here is that figure less the model's own bridge and gate steps on the same path. The
* ring model's a is mux_in's logic, which leads the transistor A by mux_in's delay t_fb_a, so the
* hand-back delays, measured from A, get t_fb_a added.
.subckt divider fbd ad refd nsel0 nsel1 nsel2 en_fb en_ref win

* N code, taken while parked
a_l0 nsel0 park NULL NULL nl0 NULL dv_dff
a_l1 nsel1 park NULL NULL nl1 NULL dv_dff
a_l2 nsel2 park NULL NULL nl2 NULL dv_dff

* N - 1 for codes 0..7 (N = 4 5 8 10 16 20, 6 and 7 as 20), bit strings with code 0 first
a_m0 [nl0 nl1 nl2] m0 dv_m0
a_m1 [nl0 nl1 nl2] m1 dv_m1
a_m2 [nl0 nl1 nl2] m2 dv_m2
a_m3 [nl0 nl1 nl2] m3 dv_m3
a_m4 [nl0 nl1 nl2] m4 dv_m4
.model dv_m0 d_lut(table_values="10111111" rise_delay=1p fall_delay=1p input_load=0)
.model dv_m1 d_lut(table_values="10101111" rise_delay=1p fall_delay=1p input_load=0)
.model dv_m2 d_lut(table_values="01101000" rise_delay=1p fall_delay=1p input_load=0)
.model dv_m3 d_lut(table_values="00011000" rise_delay=1p fall_delay=1p input_load=0)
.model dv_m4 d_lut(table_values="00000111" rise_delay=1p fall_delay=1p input_load=0)

* count fb's falls, held at zero while parked
a_ck  fbd ck dv_inv
a_c0  d0 ck NULL park c0 NULL dv_dff
a_c1  d1 ck NULL park c1 NULL dv_dff
a_c2  d2 ck NULL park c2 NULL dv_dff
a_c3  d3 ck NULL park c3 NULL dv_dff
a_c4  d4 ck NULL park c4 NULL dv_dff
a_d0  c0 d0 dv_inv
a_k1  [c0 c1] k1 dv_and
a_k2  [c0 c1 c2] k2 dv_and
a_k3  [c0 c1 c2 c3] k3 dv_and
a_d1  [c1 c0] d1 dv_xor
a_d2  [c2 k1] d2 dv_xor
a_d3  [c3 k2] d3 dv_xor
a_d4  [c4 k3] d4 dv_xor

* armed: the next fall is the Nth
a_q0  [c0 m0] q0 dv_xnor
a_q1  [c1 m1] q1 dv_xnor
a_q2  [c2 m2] q2 dv_xnor
a_q3  [c3 m3] q3 dv_xnor
a_q4  [c4 m4] q4 dv_xnor
a_arm [q0 q1 q2 q3 q4] armed dv_and

* park on the Nth fall, cleared by the injected edge
a_park armed ck NULL inj park NULL dv_park
a_efb  park en_fb dv_enfb
a_win  park win dv_win

* enter only a whole reference edge: parked, and refd low for the guard time
a_gd   refd refd_low dv_guard
a_pe   park park_e dv_enref
a_set  [park_e refd_low] set_ref dv_and
a_zero zero dv_zero
a_eref zero zero set_ref inj en_ref NULL dv_eref

* hand-back: A high while en_ref is set
a_inj  [ad en_ref] inj dv_and

.model dv_zero d_pulldown(load=0)
.model dv_inv  d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model dv_and  d_and(rise_delay=1p fall_delay=1p input_load=0)
.model dv_xor  d_xor(rise_delay=1p fall_delay=1p input_load=0)
.model dv_xnor d_xnor(rise_delay=1p fall_delay=1p input_load=0)
.model dv_dff  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dv_park d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dv_enfb d_inverter(fall_delay={max(t_park - 8p, 1p)} rise_delay={max(t_back_fb + t_fb_a - 8p, 1p)}
+ input_load=0)
.model dv_win  d_buffer(rise_delay={max(t_win - 3p, 1p)} fall_delay={max(t_win_off + t_fb_a - 3p, 1p)}
+ input_load=0)
.model dv_guard d_inverter(rise_delay={max(t_guard - 7p, 1p)} fall_delay=1p input_load=0)
.model dv_enref d_buffer(rise_delay={max(t_park + t_enref - 10p, 1p)} fall_delay=1p
+ input_load=0)
.model dv_eref d_dff(clk_delay=1p set_delay=1p reset_delay={max(t_back_ref + t_fb_a - 7p, 1p)}
+ rise_delay=1p fall_delay=1p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.ends divider
