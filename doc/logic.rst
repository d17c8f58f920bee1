REDMUL control logic
====================

The control logic (``rtl/redmul_ctrl.sv``) starts the loop, finds the band, closes the loop and
watches it. It runs on ``ref_clk``, one step per reference cycle, so every timing below is in
reference cycles. While ``en`` is low the logic is held in OFF with every output low. ``en`` clears
the logic at once when it falls and releases it two ``ref_clk`` edges after it rises.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 50

   * - Port
     - Dir
     - Width
     - Use
   * - ``ref_clk``
     - in
     - 1
     - Reference clock from ``refbuf``
   * - ``en``
     - in
     - 1
     - Enable, low resets
   * - ``cfg_we``, ``cfg_addr``, ``cfg_wdata``
     - in
     - 1, 2, 8
     - Register write, sampled on the rising edge of ``ref_clk``
   * - ``cfg_rdata``
     - out
     - 8
     - Register read, combinational from ``cfg_addr``
   * - ``slow_q``, ``lag_q``, ``far_q``
     - in
     - 1 each
     - Detector flags, retimed by ``pd`` on the reference edge
   * - ``win``
     - in
     - 1
     - The divider's window, watched for a dead ring
   * - ``lock``
     - out
     - 1
     - High in LOCKED
   * - ``lol``
     - out
     - 1
     - Loss of lock, sticky until STATUS.lol is written with 1
   * - ``preset``
     - out
     - 2
     - Filter preset select: 00 released, 01 pre_lo, 10 pre_v, 11 pre_hi
   * - ``cp_en``
     - out
     - 1
     - Pump enable (the ``pd``'s ``en``)
   * - ``band``
     - out
     - 2
     - Tap select: 00 fastest (tap1) to 11 slowest (tap9)
   * - ``nsel``
     - out
     - 3
     - N code 0 to 5 for N = 4, 5, 8, 10, 16, 20
   * - ``icp``
     - out
     - 5
     - Pump current, code × 5 µA

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 50

   * - State
     - Cycles
     - ``preset``
     - What happens
   * - OFF
     - 1
     - 00
     - First cycle after release
   * - BIAS
     - 1,024
     - pre_v
     - The regulator's filtered cascode gate settles (4 to 7 µs)
   * - PRESET
     - 8
     - pre_v
     - vctrl is set to pre_v
   * - SEARCH
     - 12
     - pre_v
     - Binary search over the two band bits, 2 settle and 4 windows each
   * - BRACKET
     - 24 (36 at N = 4, 5)
     - pre_lo, pre_v, pre_hi
     - The chosen band at each preset, 4 settle cycles (8 at N = 4 and 5) and 4 windows each
   * - RECENTER
     - 8
     - pre_v
     - vctrl is set back to pre_v
   * - TRACK
     - up to 64
     - 00
     - Pump on, lock after 16 quiet cycles, early exit from cycle 47
   * - LOCKED
     -
     - 00
     - Pump on, loss of lock watched

A window reads slow when ``lag_q | slow_q`` is high. A step's verdict is slow when at least two of
its four windows read slow.

SEARCH starts at band 2 (code 10). A slow verdict keeps the faster half of the bands, a fast one the slower
half, and the second bit is found the same way. The result is the slowest band that read fast at
pre_v, so the target lies just below that band's pre_v frequency or in the next band's upper half.
Band 0 is never probed: it is taken whenever band 1 reads slow.

BRACKET places the target in the chosen band. A fast reading at pre_lo puts the target below the
band, whatever pre_v and pre_hi read, because a fast reading cannot be false: a slow line always
reads slow, but a line past the late park, such as band 0 at twice the target, can read slow too.
The target is above the band only when all three presets read slow, and in the upper half when
pre_lo and pre_v read slow. A target above or below the band moves the band one step to its
faster or slower neighbour, and BRACKET runs once more there. If the second BRACKET also finds the target outside, the band is kept
and the half nearest the target is taken, so TRACK decides. A step that would leave band 0 or
band 3 sets cal_fail and ends the pass.

TRACK counts the cycles in which ``slow_q`` and ``far_q`` are both low. Sixteen in a row declare
lock. A TRACK that has not locked after 64 cycles ends the pass. TRACK can also end early, when
its band cannot reach the target, and then brackets the neighbouring band (see below).

At N = 4 and 5 BRACKET waits 8 cycles before each probe's windows, because their reference
reaches 100 MHz and a preset step takes up to 127 ns to settle to 1 mV at ss. A write to MODE or
BAND after BIAS restarts the sequence at PRESET without a loss of lock.

TRACK's early exit
------------------

A target can leave the band after BRACKET has judged it, when the reference or N changes while
the pass runs. TRACK then pushes vctrl to the end of the band's span and waits there for its
time-out, and a whole new pass follows. The early exit ends TRACK as soon as the band is known
not to reach the target, and brackets the neighbouring band at once, without a new SEARCH.

The logic sees only the detector's flags and the window, never vctrl, and no comparator tells it
where vctrl lies against pre_lo and pre_hi. It places vctrl from the sign of the compares, from
``far_q`` and from the time spent in TRACK:

- TRACK always starts at pre_v, after BRACKET has placed the target between pre_lo and pre_hi.
  The largest error that SEARCH and BRACKET leave at pre_v is up to 0.38 of the reference
  period, for a target at one end of the bracket, and at most 13.9 ns in the mode table, at ss
  with 252 MHz from 25.2 MHz (line fits of ``model/fits``).
- With the target inside the band, the error shrinks by (1 - g) a cycle, so at g = 0.1, the
  least gain the pump table allows, it falls below ``far_q``'s 100 ps within ln(139)/0.105 = 47
  cycles.
- While vctrl moves toward a target, it moves the same way every cycle. A target beyond
  pre_hi + δ keeps the compares one way for longer than one at pre_hi + δ, and the loop carries
  vctrl at least as far in the same time. So a ``far_q`` still set after 47 cycles, with every
  compare pushing the same way, means the target lies beyond the bracket, and vctrl is beyond
  pre_hi + δ or below pre_lo - δ and still pushed outward. δ is the distance that 100 ps of
  error makes at the end of the bracket.

The exit therefore fires in TRACK when 8 windows running each read far (``far_q``, or
``slow_q``, which marks a line slower than the target by more than half its period) and all read
the same way (slow is ``lag_q | slow_q``, as in SEARCH and BRACKET), and TRACK has run at least 47
cycles. A lock near a span end keeps ``lag_q`` one way for ever, since a noiseless loop holds its
static offset, but its ``far_q`` is low, so ``lag_q`` alone never fires the exit. A harmonic start
reads slow and far while the loop climbs, but it climbs to the fundamental within the same
time. The exit is off while the BAND override is on.

On the exit the band steps one way: to the faster neighbour when the compares read slow, to the
slower one when they read fast. BRACKET runs there with one step of its own allowed, then
RECENTER and TRACK. The exit counts as a failed pass. If the pass before it had failed too, or if
there is no neighbour (slow in band 0, fast in band 3), the sequencer sets cal_fail and returns to
PRESET for a whole pass, as BRACKET does off an end band, so that two bands never hand the loop
back and forth.

Relock bound
------------

The bound is worked at g = 0.1 for N = 8 to 20, whose BRACKET takes 24 cycles. At N = 4 and 5 add
12 cycles for each BRACKET. From pre_v, TRACK locks within 64 cycles at g = 0.1: 47 to clear
``far_q`` from the largest error that BRACKET leaves, then 16 quiet ones.

A change made in LOCKED costs the loss of lock (at most 8 cycles) and a whole pass: 8 + 8 + 12 +
24 + 8 + 64 = 124, or 148 with one BRACKET step. A change that lands inside a pass costs the rest
of that pass and, when the pass's decisions no longer fit the new target, the exit and the
neighbour's BRACKET:

.. list-table:: Cycles from a change to lock at g = 0.1, by where it lands
   :header-rows: 1
   :widths: 30 50 10

   * - Change lands in
     - What follows
     - Cycles
   * - PRESET, or SEARCH's first step
     - SEARCH's second bit or BRACKET sees the new target; BRACKET's step moves one band; at most
       8 + 12 + 48 + 8 + 64
     - 140
   * - BRACKET, before its last probe
     - the later probes see the new target, or TRACK's exit catches a verdict they leave wrong:
       at most 16 + 8 + 47 + 24 + 8 + TRACK
     - 103 + TRACK
   * - just after BRACKET (RECENTER, early TRACK)
     - RECENTER (8), TRACK to the exit (47), the neighbour's BRACKET (24), RECENTER (8), TRACK
     - 87 + TRACK
   * - later in TRACK
     - TRACK to the exit, 47 cycles after TRACK began at least, then as above
     - 87 + TRACK

The worst of these is a target raised past the end of the band's span, which the band can never
reach (RV33). At every corner of the fits in ``model/fits`` the span's upper end lies within 20%
of the faster neighbour's frequency at pre_v (at tt band 1 ends at 499 MHz and band 0 runs
525 MHz at pre_v), so the neighbour's TRACK starts within 0.2 of a reference period of the target
and locks within ln(0.2 x 40 ns / 100 ps)/0.105 + 16 = 58 cycles. A change just after BRACKET
then costs at most 8 + 47 + 24 + 8 + 58 = 145 cycles. A target beyond the bracket that the band
could still reach, slowly, also fires the exit once 47 cycles have passed, and the neighbour
brackets it afresh. By the same arithmetic the case the review worked, N = 10 with the target
raised 5% of pre_v-to-end past band 1's end, lands near band 0's pre_v frequency and locks about
23 cycles into TRACK, 110 in all. Without the exit the same change costs 8 + 64 + 116 = 188 with
the whole TRACK time-out and a new pass, and 212 with a step in it.

Two cases stay above 150 in this arithmetic. A change during BRACKET's last probe whose verdict
the probe cannot correct (the line read fast at pre_v on the old target) costs up to 8 + 87 + 58 =
153. A change inside SEARCH's first step can leave the band two away from the new target:
BRACKET's step moves one band nearer and the exit the last, 12 + 48 + 8 + 47 + 24 + 8 + 64 = 211
at most. The second needs a target that the band after the step cannot reach anywhere in its
span, which adjacent bands' spans, overlapping by more than the mode table's 2:1, do not give.
The loops of the model run at g = 0.12 to 0.34, and the relock sweep lands changes in every state
of a pass (below).

Failed passes and cal_fail
--------------------------

A pass fails when TRACK times out, when TRACK meets a dead ring, or when BRACKET would step off an
end band. The sequencer then returns to PRESET and tries again, with no limit on the number of
tries. STATUS.cal_fail is set by a step off an end band, and by the second failed pass in a row.
It is cleared when lock is reached, and a write of 1 also clears it. A MODE or BAND write clears
the count of failed passes.

This keeps the loop from stranding when the reference and the ratio are changed one after the
other. The target between the two changes may lie outside every band, and the retries pick up the
second change.

Loss of lock
------------

In LOCKED, any of these ends lock, sets STATUS.lol and returns to PRESET:

- ``slow_q`` high in 2 of the last 8 cycles. A ring on a harmonic gives ``slow_q`` 1, 0, 1, 0,
  which a count of consecutive cycles would never see.
- ``far_q`` high for 4 cycles running.
- A dead ring: no window for 2 reference cycles.

A dead ring is also watched in TRACK. ``win`` is sampled on both edges of ``ref_clk`` through
two-flop synchronisers. A live ring changes that sample at least once every two cycles, since at
lock the window is open at the rising edge and shut at the falling one. A slow ring parks once
every two cycles. A dead ring leaves the window stuck low, or stuck high when an injected edge
never comes back round, and 2 cycles without a change send the sequencer to PRESET.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 6 12 10 50

   * - Addr
     - Register
     - Reset
     - Bits
   * - 0
     - MODE
     - 0x03
     - [2:0] N code 0 to 5 for N = 4, 5, 8, 10, 16, 20. Codes 6 and 7 are refused and set
       STATUS.err.
   * - 1
     - BAND
     - 0x00
     - [1:0] band override, [2] its enable. With the override on, SEARCH and the band step are
       skipped and BRACKET only finds the half.
   * - 2
     - ICP
     - 0x00
     - [4:0] icp override, [7] its enable. An enabled code of 0 or outside the safe range for the
       current N is refused and sets STATUS.err. A MODE write to an N that the enabled code is
       unsafe for turns the override off and sets STATUS.err.
   * - 3
     - STATUS
     - 0x00
     - [0] lock, [1] lol, [2] cal_fail, [3] err, [5:4] band, [7:6] state (0 OFF or BIAS,
       1 calibrating, 2 TRACK, 3 LOCKED). Writing 1 to bits 1 to 3 clears them.

A refused write leaves its register as it was.

Pump current
------------

The loop gain per reference cycle is g = 2·N·Kd·Icp/C with C = 6 pF. Kd grows across a band
and from band to band, so the code comes from a table over N, the band and the half of the band
that BRACKET found. Over a whole band Kd spans about 67:1, but within a half it spans at most
2.7:1, and the gain per code step at most 2.5:1 across corners, so the half band is index enough.

``model/ctrl_icp_table.py`` designs the table from the line, pump and presets fitted at tt, ss and
ff by the model_bw bench (kept under ``model/fits``). Each cell takes the code that centres g in
0.1 to 0.4 over every lock point that the logic reaches in that cell, in the whole mode table and
at all three corners: 862 points, g from 0.119 to 0.337. ``tests/test_logic_icp.py`` checks that
the RTL and the logic bench hold the generator's table and safe ranges. When a fit changes, you
rerun model_bw at the three corners, regenerate the table and paste its case items into
``icp_table`` and ``icp_safe``.

.. list-table:: icp code by N, band and half (lower / upper)
   :header-rows: 1

   * - N
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Safe range
   * - 4
     - 10 / 15
     - 9 / 17
     - 8 / 14
     - 9 / 12
     - 8 to 17
   * - 5
     - 8 / 18
     - 7 / 13
     - 6 / 12
     - 7 / 9
     - 6 to 18
   * - 8
     - 5 / 11
     - 5 / 8
     - 4 / 8
     - 5 / 6
     - 4 to 11
   * - 10
     - 4 / 9
     - 4 / 7
     - 3 / 6
     - 4 / 5
     - 3 to 9
   * - 16
     - 3 / 6
     - 3 / 5
     - 3 / 5
     - 3 / 3
     - 3 to 6
   * - 20
     - 3 / 7
     - 3 / 4
     - 3 / 7
     - 3 / 3
     - 3 to 7

A cell that no lock point reaches (band 2's lower half and band 3 at N = 16, most of N = 20) holds
the least code of its N. A cell that only a band override reaches holds g at most 0.4, inside its
N's own codes. The safe range for an N is the table's own range for it. A band forced by override may
lock where the table was not designed: there g ran from 0.075 to 0.60 at ff, so a user who forces
a band should also set the pump code.

Benches
-------

``python3 tb/logic.py`` is the logic's bench (``logic`` in ``signoff/redmul.toml``). Note that it
does not run around the fitted model. Its line and loop are the seed model's, with hand-set
typical parameters (``model/params_tt.inc``, ``model/line.va``, ``model/cpf.va``,
``model/divn.cir``, ``model/pd.cir``), which were never fitted to the transistors, so its checks
show the sequencer's decisions and not the loop's timing at any corner. The logic on the fitted
model is the relock sweep's (below). The seed files stay for this bench alone.

The bench first runs ``tb/logic_tb.sv`` in Icarus, around the RTL and an event-level line that
follows the seed model's line. Those checks cover the state timings, every mode at both ends of
its reference range, the loss-of-lock patterns, the dead ring, TRACK's timeout, unreachable
targets, a line pinned at either rail, the N and reference changed apart in both orders, the
register refusals, TRACK's early exit into either neighbour, off band 0 and a second exit in a
row (both back to PRESET with cal_fail), and locks where the exit must not fire: a lock at the
span's end with the compares one way (RV32), locks from pre_v and from the 2x harmonic at
g = 0.1, the 2x and 3x harmonics at the event line's usual rate, and a 60 ps static error. It
then runs the RTL through d_cosim in ngspice around the seed loop (``tb/logic_loop.cir`` with
``tb/logic_loop.sv``) in four scenarios:

- N = 10 at 50 MHz: cold start, the line pinned low (dead ring, cal_fail, retries), a dead ring
  met in TRACK, the line pinned high (BRACKET steps to band 2, TRACK fails, cal_fail on the
  second failed pass), then relock;
- 400 MHz (N = 4 at 100 MHz) to 500 MHz (N = 20 at 25 MHz), MODE written first and the reference
  changed 100 cycles later;
- the same change with the reference first;
- N = 10 with the reference doubled from 25 to 50 MHz and no register write, which leaves the
  line on the 2x harmonic until loss of lock sends it back through the search.

The model runs set BIAS to 16 cycles because the model's bias and regulator are ideal. The bench
prints each check, then ``checks`` and ``failures``. A run that does not finish fails the bench.

``python3 tb/logic_reset.py`` (``logic_reset``) powers the RTL up with every flop unknown, resets
it with unknown flag inputs, runs it through BIAS and calibration, and resets it again while it
runs. It prints ``unknown_outputs``, the number of output bits that were ever unknown after the
first reset.

``model/ctrl_cosim.sv`` wraps the logic for other d_cosim decks. It takes the N code on three
nodes, writes MODE when they change, and reads STATUS back on its own nodes. Its first lines give
the compile command and the instance line.

Relock on the fitted model
--------------------------

The model bench (``tb/model.py``, bench ``model``) closes the logic around the behavioural loop
fitted at its own corner and runs the relock sweep, two drift runs and the cold start
(``tb/model_relock.py``). The RTL runs in Icarus through d_cosim (``model/ctrl_cosim.sv``) and
drives the band, N, icp, preset and pump enable of ``model/mdll.cir``. The presets are the bias
block's own pre_lo, pre_v and pre_hi at the corner. The model's preset switch is set so that its
slowest step settles to 1 mV as fast as the transistor filter does in the same bench, so
BRACKET's probes see the filter as slow as it is. Every run takes 50 ps steps and BIAS = 16,
except the cold start, which keeps the product's 1,024 cycles.

The changes are made in chains. Each chain locks from its start and then makes its changes one
after another, each held for 162 reference cycles. A MODE write moves the mode pins a quarter
period before the reference edge at which the new reference period begins.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Chain
     - Changes
   * - ``tour_a``, ``tour_b``
     - The eleven range-edge modes in turn, N and the reference changed together (11)
   * - ``doubling``
     - The reference doubled with no register write at N = 5, 8 and 10, and the changes
       between them (6). N and the reference changed apart in both orders, 100 cycles apart and
       counted from the second change (2)
   * - ``boundary_up``, ``boundary_down``
     - 0.95 times each band's frequency at pre_lo and 1.05 times its frequency at each preset,
       where that lies in 250 to 500 MHz, each from the highest reference that makes it, visited
       in both orders
   * - ``write_gap_a``, ``write_gap_b``
     - MODE written (N = 4 and 5 in turn), then the reference moved 0.5, 1, 1.5, 2, 3 and 4 µs
       later, between 250 MHz (N = 4 at 62.5 MHz) and 500 MHz (N = 5 at 100 MHz), counted from the
       reference change (6)
   * - ``pass_a``, ``pass_b``
     - MODE written (N = 8 and 10 in turn), then the reference moved 4, 14, 24, 32, 40, 46 and 58
       cycles later, so that it lands in PRESET, SEARCH, each of BRACKET's probes, RECENTER just
       after BRACKET, and TRACK, between 500 MHz (N = 10 at 50 MHz) and 250 MHz (N = 8 at
       31.25 MHz), both ways at every point (14)
   * - ``band_end``
     - A target 0.98 times a band's frequency at pre_hi or 1.02 times it at pre_lo, then the
       reference raised 4% or lowered 4% as RECENTER begins, at N = 8 to 20, where the mode table
       makes both
   * - ``drift_hot_to_cold``, ``drift_cold_to_hot``
     - Calibration at one supply and temperature end, a drift to the other, then 162 cycles
   * - ``cold``
     - ``en`` raised at N = 5 and 100 MHz

A relock is counted from the change to the first of ten cycles in a row that each hold N output
periods in one reference period, with errors within 5 ps of their mean (the lock test of
``model/measure.py``). Every later cycle of the segment must still hold N periods. The test is
taken on ten cycles, not on every cycle to the segment's end, because the model's error has
single-cycle outliers of 5 to 10 ps at its 50 ps step, and the last of them would set the count.
A change with no such window in its 162 cycles counts as 162 cycles, which fails the limit of
150.

The model's ring is fitted at the corner's own supply and temperature. For the drift runs the
bench runs the transistor ring at the 500 MHz lock point at 1.71 V and 125 C and at 1.89 V and
-40 C, and takes the ratio of each half period to the corner's. The drift is applied as the same
ratio on the reference period, ramped by 0.05% a cycle, which moves the lock point as the line's
drift would. The ramp is far faster than any real drift, so the loop's
tracking error during it is an upper bound.

To run only some chains while you work on them, set ``MODEL_RELOCK`` to a list such as
``tour_a,cold`` and run ``python3 tb/model_relock.py`` as a command bench with every leaf cell in
its ``cell`` list. It fits the model itself.

The bench prints ``relock_runs``, ``relock_missed``, ``relock_cycles_max``, ``relock_exits``,
``relock_exits_at_start``, ``drift_runs``, ``drift_lock_losses``, ``cold_start_cycles`` and
``relock_cpu_s``, and one line for every change with its count, the cycle at which the logic's
LOCKED rose, how often TRACK left early, the band, the icp code, vctrl and the loop gain g there.
``relock_exits_at_start`` counts early exits in each chain's first lock from pre_v and in the
cold start, where the exit must never fire; ``model/ctrl_cosim.sv`` reads the exit from inside
the logic.

To rerun the sweep without refitting, set ``MODEL_FIT`` to a file name: the first run writes
its fit there and later runs at the same corner read it.

The figures below come from the model bench in CI's run of f3eb606, on models fitted at each
corner to the schematic, with TRACK's early exit in the logic.
The paragraphs after the table describe earlier scratch runs of the sweep alone (run folders
``build/h-logic/r6_tt``, ``r6_ss`` and ``r6_ff``), whose worst counts were 136, 162 and 129.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - relock_runs
     - 56
     - 54
     - 63
     - at least 30
   * - relock_missed
     - 0
     - 1
     - 0
     -
   * - relock_cycles_max
     - 141
     - 162
     - 130
     - at most 150
   * - relock_exits; relock_exits_at_start
     - 5; 0
     - 0; 0
     - 5; 0
     - at start 0
   * - drift_lock_losses
     - 0
     - 1
     - 0
     -
   * - cold_start_cycles
     - 1,126
     - 1,111
     - 1,127
     - stretch
   * - relock_cpu_s
     - 1,305
     - 1,218
     - 1,390
     -

The early exit fired only where a change left the band after its BRACKET: a reference change
landing during BRACKET's pre_v or pre_hi probe, just after BRACKET or early in TRACK, from 312.5 or
400 MHz to 500 MHz, and at tt a reference change 1 µs after a MODE write, from 400 to 250 MHz,
which band 0 reaches only far below pre_lo (the exit took it to band 1). Those changes relocked
in 82 to 136 cycles at tt and 102 to 129 at ff, the worst a change during BRACKET's pre_v probe.
It never fired in a chain's first lock from pre_v or in the cold start. Changes landing in PRESET
and SEARCH relocked in 52 to 91 cycles, since SEARCH's second bit or BRACKET saw the new target.

At ss the one miss is the drift from 1.71 V and 125 C to 1.89 V and -40 C. The bench models the
line's 19.5% slowdown there as a reference 19.5% faster on the model fitted at 1.71 V, and asks
band 0 for 597 MHz, above the 581 MHz at the top of that span. The exit finds no faster band,
and the sequencer retries for the rest of the segment. At 1.89 V the span reaches higher, which
the drift run does not model (``doc/attempts/relock-6.md``). The sweep cost 24 to 28 CPU-min a
corner at the model's 50 ps step in those runs (about 15 before the changes inside a pass), and
20 to 23 CPU-min in CI's run of f3eb606 beside the other benches.

Results
-------

These figures come from ``signoff sim signoff/redmul.toml logic --corner tt`` and the same for
``logic_reset``, on the logic with TRACK's early exit (run folders ``build/h-logic/logic7`` and
``reset6``). The loop scenarios ran on the seed model with its hand-set typical parameters
(``model/params_tt.inc``), not on a model fitted to the transistors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit
   * - logic
     - checks
     - 183 (144 Icarus, 39 on the seed loop)
     - at least 40
   * - logic
     - failures
     - 0
     - at most 0
   * - logic_reset
     - unknown_outputs
     - 0
     - at most 0

In the Icarus bench the early exit left TRACK after 47 cycles in both directions and the logic
relocked in the neighbour 114 cycles after the reference change, with cal_fail clear. It never
fired in the locks listed above. On the seed loop, cold start locked 112 to 124 cycles after
``en`` with BIAS at 16 cycles. After the second of the two changes, lock came back in 83 cycles
with MODE written first and in 95 with the reference changed first, and 97 cycles after the
reference was doubled. The bench took 347 CPU-s, nearly all of it in the four ngspice runs.

With the fault patch ``tests/faults/logic_slow_consecutive.patch`` applied to a copy of the tree
before the second-exit check was added, the bench printed ``failures = 5``, all in the 1, 0, 1, 0
case and what follows it.

Layout flow
-----------

``python3 tb/logic_flow.py`` (``logic_flow`` in ``signoff/redmul.toml``, or ``make flow``) takes
``rtl/redmul_ctrl.sv`` through the stock OpenROAD-flow-scripts at ``$FLOW_HOME`` on sky130hd, from
synthesis to the final report (``flow/config.mk`` and ``flow/redmul_ctrl.sdc``). The flow works in
``orfs/`` under the bench's run folder, and nothing from ``$FLOW_HOME`` is kept in the repository.
The stock ``make lvs`` fails with this install, so the bench stops at ``make finish`` and LVS is
not run. The flow uses at most two threads.

The flow repairs and times two corners, the kit's ``ss_100C_1v60`` Liberty (slow) and
``ff_n40C_1v95`` (fast). The kit has no Liberty at 125 C, so the slow corner is taken at 100 C with
its supply below 1.71 V. The constraints are:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - ``ref_clk``
     - 10 ns (100 MHz, the top of the reference range), 0.1 ns uncertainty
   * - Derate
     - 5%, early and late, on every cell and net delay
   * - ``cfg_we``, ``cfg_addr``, ``cfg_wdata``, ``slow_q``, ``lag_q``, ``far_q``
     - input delay 3.0 ns max, 0.3 ns min, driven by an ``inv_2``
   * - Every output
     - output delay 3.0 ns max, 0 min, 10 fF load
   * - ``win``
     - asynchronous, 2.0 ns at most to the synchronisers' first stages, no hold check
   * - ``en``
     - false path: it clears the reset synchroniser at once, and its release is retimed there

After extraction, ``flow/corners.tcl`` writes the worst setup and hold slack at each corner, the
antenna violations and the unrouted nets to ``6_corners.rpt``, and the constraints as the timer
holds them to ``6_corners.sdc``. The bench then prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - least setup slack over both corners (the slow one binds)
   * - ``hold_slack_ns``
     - least hold slack over both corners (the fast one binds)
   * - ``derate_pct``
     - least derate over cell and net delays, data and clock paths, early and late
   * - ``violations``
     - routing DRC left in ``5_route_drc.rpt``, plus antenna nets, plus unrouted nets

A failed flow, a missing or unreadable report, or a slack with no constrained path stops the bench
with an error. In one run (``signoff sim signoff/redmul.toml logic_flow``, run folder
``build/h-flow/run1``) the flow routed the logic with no violation. It gave a setup
slack of 0.911 ns at slow and 1.796 ns at fast, and a hold slack of 0.299 ns at slow and 0.071 ns
at fast, so the bench printed 0.911 ns, 0.071 ns, 5% and 0 violations. The worst setup path is the
register read, ``cfg_addr`` to ``cfg_rdata``, which is combinational between the two 3 ns port
budgets. The run took 4.2 CPU-minutes and 4.2 minutes of wall time.
