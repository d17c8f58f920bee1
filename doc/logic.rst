REDMUL control logic: description (not built yet)
=================================================

The logic (``rtl/redmul_ctrl.sv``, clocked by ``ref_clk``, reset while ``en`` is low) is not
written yet; the transistor loop bench holds its codes (band, N, icp, preset, cp_en) instead. This
page fixes the rules it must follow when it is written. Each rule names the review finding behind
it (doc/design_review.rst).

Sequence
--------

OFF → BIAS (256 cycles) → PRESET (vctrl to pre_v, 8) → SEARCH (binary over the two band bits at
pre_v; each bit 2 settle + 4 windows of ``lag_q | slow_q``; DR4) → BRACKET → TRACK (charge pump on;
lock after 16 cycles with ``slow_q`` = ``far_q`` = 0) → LOCKED.

Rules
-----

1. **cal_fail is a flag, not a stop** (R2-1). A failed calibration sets STATUS.cal_fail and the
   sequencer returns to PRESET and tries again; cal_fail clears when lock is reached. A MODE write
   and a reference change never coincide, so a transient illegal target between them must not
   strand the loop.
2. **BRACKET at guarded limits** (R2-2, R2-3). BRACKET reads the chosen band at a low and a high
   preset voltage that lie inside the working span common to every supply and temperature, with a
   guard, so that a lock point accepted there survives a legal drift of supply and temperature.
   Those voltages come from ``bias`` (pre_lo, pre_hi) through a two-bit preset select into
   ``lpf``; vctrl returns to pre_v before TRACK, and those cycles count in the relock budget. One
   step to a neighbouring band when the target lies outside; cal_fail when that step would leave
   an end band (DR4).
3. **TRACK timeout** (DR4). TRACK that has not locked in 64 cycles goes back to PRESET.
4. **Loss of lock** (DR3). In LOCKED: 2 ``slow_q`` in 8 cycles, ``far_q`` for 4 running, or a
   window still open at the second reference edge after it opened (a dead ring) → loss of lock
   (STATUS.lol sticky) → PRESET. A write to MODE → PRESET.
5. **ICP override** (DR8). Refuses code 0 and any code outside the safe set for the current N
   (loop gain g within [0.1, 0.4]); a refused write sets STATUS.err.

Tests owed when it is written: the self-checking bench around the model (calibration that cannot
succeed; a line pinned at a rail; ``slow_q`` fed 1,0,1,0 in LOCKED; refused ICP codes), the model's
relock sweep with N and the reference changed separately in both orders and a gap longer than one
search (R2-1), and model runs that calibrate at one supply and temperature extreme and drift to the
other (R2-2).
