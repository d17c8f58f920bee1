# lpf: preset settling to 1 mV takes longer than 40 ns

What failed: with an 8/4 gate (L 0.15) vctrl took 93 ns to settle within 1 mV of pre_v from 1.55 V
and had 4.5 mV left after 98 ns from 0.3 V (tt, real bias block).
Cause: at pre_v ~1.08 V both halves of the gate are near threshold (pfet |Vt| ~1 V, nfet with
body effect ~0.75 V). A 32/16 gate brought it to 49 ns (from 1.55 V) and 78 ns (from 0.3 V); the
rest is pre_v's own output: its value moved by ~1 mV with the starting point (the bias's class-AB
buffer has little current near balance; see bias-pre-v-buffer.md).
Fix: the gate stays 32/16, one for each of the three presets, and each preset has its own
class-AB copy in bias. On the bias bench (real lpf, reg's follower on vctrl) vctrl settles to
1 mV in 72-91 ns at tt, 88-127 ns at ss and 48-61 ns at ff over the steps 0 V to pre_lo, pre_lo
to pre_hi, pre_hi to pre_v and vdd - 0.25 V to pre_v; to 10 mV in 28-85 ns. The slowest step is
13 cycles of a 100 MHz reference, so the sequencer's settle counts must allow for it.
