# bias: pre_v's first buffers

What failed: (1) pre_v taken straight from the native replica diode had about 10 kOhm behind it
and only its 5 uA source to pull the loop capacitor up: 225 ns to settle to 1 mV. (2) A balanced
replica (3 uA in, 3 uA taken back out of the divider tap by a mirror) put m 0.27 V high: the
narrow mirrors were 1.6 uA apart, into 240 kOhm. (3) A flipped voltage follower could not work:
its loop device's drain must sit above pre_v (about 1.1 V) while the sink's gate, the same node,
must sit near 0.6 V.
Fix: the replica stack's leftover current goes through the replica diode (nothing must balance),
and a class-AB diamond copies its node onto pre_v (native up, PMOS down, 14 uA quiescent at tt):
to 1 mV in 84 ns up from 0 V into 6 pF and 123 ns down from 1.55 V (12 pF) at tt; 177 and 269 ns
at ss, 1.71 V, -40 C, where the bias current is 6.9 uA (tb/bias.sp).
Open: the PMOS diode's sink has little headroom (gp about 0.1 V at tt), so the stage's idle
current and its offset (+53 mV, calibrated into the divider at tt) move with the PMOS threshold.
