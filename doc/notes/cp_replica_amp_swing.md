# cp: replica amplifier could not reach the source gate at the top of the compliance

What failed: UP/DN mismatch reached 3.2% at vctrl = 1.55 V (tt, code 10 and 31); the compliance
ended at 1.51 V.
Cause: with vctrl at 1.55 V only the NMOS pair of the replica amplifier works, and a 5-transistor
OTA's output cannot fall below its tail node (~0.85 V), while the sources' gate vp needs ~0.6 V
there. pfet_01v8 |Vt| is near 1 V, so the PMOS pair covers vctrl only below ~0.5-0.8 V.
Fix: the NMOS half became a symmetrical OTA (drain currents mirrored to the output, which swings to
~0.2 V). Mismatch at 1.55 V fell to 1.0% at tt and the range reached 1.57 V (tb/cp.sp); with
the final drivers and bias block it reads 1.65% at 1.55 V, the end of the range at tt.
