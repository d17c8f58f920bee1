# Relock runs: the logic never reset in the fitted model

Failed: the first relock run on the fitted model counted 4 output periods in every reference
cycle at N = 10, SEARCH read the line fast in band 2 and TRACK never moved vctrl.
Cause: the deck held `en` low from the first time point and raised it at 1 ns. Icarus resets the
logic on a falling edge of `en` (the `negedge en` of the reset synchroniser), and a level that is
low from the start gives none. The sequencer's state recovered through its default branch, but
MODE stayed unknown, and d_cosim turned the unknown `nsel` into code 0 (N = 4).
Fix: the relock deck (tb/model_relock.py) pulses `en` high and low before its rise, so the logic
sees a falling edge and resets. model/ctrl_cosim.sv says so in its usage lines. In silicon the
asynchronous clear is level-sensitive, so the product is not affected.
