* Model parameters, corner tt, fitted from its transistor runs (schematic) by the model bench
* (signoff sim signoff/redmul.toml model --corner tt) on the working tree at commit f05971d with blocks
* still being edited; a record for runs outside the sign-off, where every bench fits its own corner
.param c0_0 = -20.9168
.param c0_1 = -20.4564
.param c0_2 = -20.2802
.param c0_3 = -19.9939
.param c1_0 = -0.699903
.param c1_1 = -0.656279
.param c1_2 = -0.510559
.param c1_3 = -0.383986
.param c2_0 = 0.387104
.param c2_1 = 0.332293
.param c2_2 = 0.277753
.param c2_3 = 0.238689
.param c3_0 = 0.0848018
.param c3_1 = 0.0992083
.param c3_2 = 0.126226
.param c3_3 = 0.122615
.param c4_0 = 0.0806423
.param c4_1 = 0.105665
.param c4_2 = 0.0208962
.param c4_3 = -0.0241913
.param c5_0 = -0.142413
.param c5_1 = -0.156142
.param c5_2 = -0.117406
.param c5_3 = -0.0955023
.param c_loop = 6.16389e-12
.param cp_rpre = 1000
.param cp_vhi = 1.2
.param cp_vlo = 0.6
.param hi_0 = 1.55
.param hi_1 = 1.55
.param hi_2 = 1.55
.param hi_3 = 1.55
.param id0 = 4.50052e-06
.param id1 = 9.00104e-06
.param id2 = 1.80021e-05
.param id3 = 3.60042e-05
.param id4 = 7.20084e-05
.param ileak = 7.01762e-09
.param iu0 = 5.27947e-06
.param iu1 = 1.05589e-05
.param iu2 = 2.11179e-05
.param iu3 = 4.22357e-05
.param iu4 = 8.44715e-05
.param lo_0 = 0.65
.param lo_1 = 0.65
.param lo_2 = 0.75
.param lo_3 = 0.85
.param pre_v = 1.03284
.param t_back_fb = 8.93042e-10
.param t_back_ref = 1.06001e-09
.param t_dn = 9.03888e-10
.param t_enref = 6.88481e-11
.param t_far = 1e-10
.param t_fb_a = 2.76892e-10
.param t_guard = 9.46056e-10
.param t_park = 3.36662e-10
.param t_ref_a = 4.99525e-10
.param t_rst = 1.78727e-10
.param t_up = 1.09581e-09
.param t_win = 4.14468e-10
.param t_win_off = 1.0153e-09
.param vdd = 1.8
.param vdead_0 = -1
.param vdead_1 = -1
.param vdead_2 = -1
.param vdead_3 = -1
