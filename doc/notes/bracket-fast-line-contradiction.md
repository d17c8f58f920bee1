# BRACKET: a line twice the target at pre_v stepped off band 0 or locked at twice the target

Failed: logic bench, event-level line on the tt fit, N = 10. The reference moved from 50 MHz to
28.2, 26.8 or 25.5 MHz as SEARCH handed band 0 to BRACKET, so band 0 ran 1.9, 2.0 or 2.1 times
the new target at pre_v and 1.35 to 1.5 times at pre_lo. With every compare above 450 MHz read
slow, the rule of commit a2d0b22 saw pre_v and pre_hi agree on slow and stepped off band 0, set
cal_fail and took a second pass (3 of 3 cases). With the ring parking on its 2Nth fall above
450 MHz, pre_hi read fast instead, BRACKET kept band 0's upper half, and TRACK locked at
564.7 MHz against a 282.4 MHz target (1.9 times) and at 536.5 MHz against 268.2 MHz (2.0 times).
Cause: the rule trusted slow readings at pre_v and pre_hi over a fast one at pre_lo, although
the line can only run faster at pre_v than at pre_lo. Only a slow reading can be false. A slow
line's window is shut when the harmonic detector samples it, so it never reads fast, but a line
past the late park can read slow.
Fix: a fast reading at pre_lo steps the band slower whatever pre_v and pre_hi read. A step to a
faster band needs slow readings at all three presets, and the upper half needs slow readings at
pre_lo and pre_v. The same cases then step to band 1 and lock on the fundamental 86 to 88 cycles
after the reference moved.
