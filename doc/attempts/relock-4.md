# relock, attempt 4: BRACKET trusts only the probe that can disagree with pre_v

What was changed: BRACKET reads pre_hi only when the line is slow at pre_v and pre_lo only when
it is fast there, and takes the half from pre_v (rtl/redmul_ctrl.sv). At ff band 0 runs twice a
target near pre_lo at pre_hi and read slow there, so eight band-boundary changes stepped off
band 0 on every pass (doc/notes/relock-bracket-fast-line-ff.md); at tt the same verdict gave the
bottom of band 0 the upper half's icp code and g = 0.41.

What was run: the logic and logic_reset benches (135 checks, 0 failures; 0 unknown outputs); the
band-boundary chains on the models fitted at ff and tt (scratch command benches, one worker,
260 and 206 CPU-s); then the whole sweep at tt (two workers).

What it gave: at ff all 20 band-boundary changes relocked in 75 to 105 cycles, against 12 of 20
before; with the 21 other ff changes, run on the logic of attempt 3 (0 to 121 cycles), every ff
change relocked. At tt all 14 band-boundary changes relocked in 85 to 110 cycles, and the bottom
of band 0 took code 10, g = 0.26. The whole tt sweep on this logic relocked all 35 changes in 0
to 110 cycles (1,022 CPU-s), and the cold start locked after 1,100 cycles. ss is unchanged: its
misses come from the static error above far_q's threshold (doc/notes/relock-ss-static-offset.md).
