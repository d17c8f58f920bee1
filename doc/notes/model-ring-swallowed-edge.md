# Model: the ring swallowed the compared edge when the reference came first

**Failed.** At N = 10, 50 MHz (tt fit) the model approached lock and then, every few tens of
cycles, a cycle spanned two reference periods, the harmonic detector pumped UP, and the loop
started over.

**Cause.** Each timer of the ring model stopped running when mux_in's input turned round. Near
lock the reference edge can raise A a little before fb's compared rise, so A's low pulse was a
few picoseconds shorter than D: the timer for fb's rise stopped short, fb never rose, and the
injected edge set a latch that was already set. The transistor line carries such a pulse to fb.
The reference also entered the model's mux at the divider's refd, 230 ps before the transistor
mux sees its delayed copy, so en_ref had less time than in the circuit.

**Fix.** A timer once started runs on until the latch has followed it; the reference reaches the
model's mux through a digital delay of t_ref_a - t_fb_a. The same start now locks.
