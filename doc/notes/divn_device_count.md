# divn: 386 transistors made the whole-loop deck slow

What failed: the transistor loop deck (1175 devices) spent a third of its devices in divn: three
static six-NAND flops for the N register (78), a synchronous 5-bit counter with an XNOR and a NOR
per bit (137) and a full 5-bit XNOR compare against N - 2 (66 with its decode).

Cause: a static, fully synchronous design where the clock runs all the time and the compare only
has to recognise the first count that reaches the terminal value.

Fix: a ripple counter of TSPC toggle flops with an asynchronous reset (13 devices a bit, no
next-state logic), reset by armed itself to L = 4; a compare on the bits that must be 1 at
L + N - 2 only (the first count from L that holds them is that count, and a ripple's passing states
are subsets of the old count, so they never match); the N register as three pass-gate latches open
while win is high. 192 devices; window latch, en_fb and en_ref paths unchanged.
