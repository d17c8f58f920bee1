# Relock: a change that lands after BRACKET waited for TRACK's time-out

Failed: with the fitted model at tt and the RTL through d_cosim, N was written and the reference
moved 1 to 2 us later. The pass bracketed the target of the write alone, in a band whose top lies
far below the final target. TRACK there was slow but alive, so only its 64-cycle time-out ended
it, and a whole new pass followed: 174 cycles, 236 with a 1 us gap. The relock sweep never made
such a change, because each change was held until the logic had locked.
Cause: the sequencer had no way out of TRACK but lock, a dead ring and the time-out, and the
bound of 124 or 148 cycles counted one pass from a change made in LOCKED.
Fix: TRACK leaves early when 8 windows running read far, all the same way, and TRACK has run 47
cycles, the time a target inside the bracket needs at g = 0.1 to clear far_q; it then brackets
the neighbour the compares push toward (rtl/redmul_ctrl.sv, doc/logic.rst). The relock sweep now
makes MODE writes followed by reference changes 0.5 to 4 us later and reference changes landing
in each state of a pass; those that needed the exit relocked in 82 to 136 cycles at tt and 102 to
129 at ff (doc/attempts/relock-6.md).
