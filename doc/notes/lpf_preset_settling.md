# lpf: preset settling to 1 mV takes longer than 40 ns

What failed: with an 8/4 gate (L 0.15) vctrl took 93 ns to settle within 1 mV of pre_v from 1.55 V
and had 4.5 mV left after 98 ns from 0.3 V (tt, real bias block).
Cause: at pre_v ~1.08 V both halves of the gate are near threshold (pfet |Vt| ~1 V, nfet with
body effect ~0.75 V). A 32/16 gate brought it to 49 ns (from 1.55 V) and 78 ns (from 0.3 V); the
rest is pre_v's own output: its value moved by ~1 mV with the starting point (the bias's class-AB
buffer has little current near balance; see bias-pre-v-buffer.md).
Fix: open. Either pre_v's buffer gets a lower output impedance near balance, or the preset holds
longer than 40 ns (8 reference cycles is 80-320 ns, which covers it at tt).
