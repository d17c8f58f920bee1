REDMUL design review
====================

Two reviews of the plan were held before design work. Each looked only at the requirements and the
plan, and worked by reading, hand calculation and small event models; no circuit was simulated in
them. DR1–DR9 are the first review's findings, R2-1 … R2-5 the second's. RV1–RV10 come from the
review of the first transistor loop, which read its netlists, notes and sign-off figures and reran
the loop, pump and detector benches; RV11–RV15 from one reading of the plan as revised after it.
RV16–RV36, from the review of the corners and one reading after it, have a section of their own.
Every fix keeps every limit as the specification states it. "Runs yet" says whether the covering
test or run exists in this repository now and what it gave; a test that does not run yet is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs yet
   * - DR1
     - An lvt follower under a pump topping at vdd − 0.35 V leaves vreg at the line PMOS's
       threshold (0.65 V at ss, 1.71 V, −40 °C): no 500 MHz, a dead ring after a mid-compliance
       preset, cal_fail at cold start.
     - critical
     - Native follower (nfet_03v3_nvt), lvt line devices, compliance to vdd − 0.25 V, working span
       from the level shifters' floor, pre_v from a replica follower at mid-span, range rows at
       both temperatures and supplies.
     - ``reg`` bench (vreg against vctrl, pre_v); ``line`` bench rows at −40/125 °C and
       1.71/1.89 V; model cold start at every corner.
     - reg, line: yes. Cold start: no (model).
   * - DR2
     - A window closed on ``e1`` alone passes a runt when the line is 3% slow, and a count ending
       while the reference is high passes a level: wrong-sign correction, extra ring edges.
     - critical
     - Three-state mux (park holds A low), switch to the reference only while it is low, hand
       back only when ``e1`` has seen the edge and ``fb`` is high; a window open across two
       reference edges is a dead ring.
     - ``window`` bench (transistor loop started 3% and 20% slow: N edges of A per replaced edge,
       UP charge); model start-error sweep with 25/50/75% duty references.
     - window: runs, its rows pending (late entry; dead-ring start). Model sweep: no.
   * - DR3
     - At an exact 2× harmonic, Detect cleared on the very edge compared, so the detector held the
       harmonic; ``slow_q`` ran 1,0,1,0 and loss of lock never fired.
     - critical
     - Detect holds until the following window has shut; while set, every detector output
       (minimum pulses included) charges UP; in LOCKED, 2 ``slow_q`` in 8 cycles is loss of lock.
     - ``window`` bench start near 2×; the behavioural seed model's starts at 2.00, 2.03 and
       3.03·Tref at tt (``make model-loop``); model false-lock sweep from TRACK at 2.00, 2.03,
       3.00, 3.03·Tref; reference doublings; logic bench case 1,0,1,0.
     - seed-model starts: yes. window: runs, rows pending. Sweep, logic: no.
   * - DR4
     - A mid-span search keeps a band that cannot reach the target (310 MHz between tap6 and
       tap8): TRACK rails, loss of lock, the same search forever, cal_fail low.
     - critical
     - Search bit ``lag_q | slow_q``; BRACKET at both ends of the working span with one step to a
       neighbour; TRACK timeout to PRESET; cal_fail on a second failed pass or off an end band.
     - Model relock at 0.95× each band floor and 1.05× each preset frequency; logic bench with an
       unreachable target and a line pinned at a rail.
     - logic bench: yes; model relock: no
   * - DR5
     - Loop gain: the sampled loop's bandwidth is 0.115·fref at g = 0.5; a 250 MHz lock has twice
       the Kd of a 500 MHz one; g reaches 3 at ss and diverges.
     - major
     - 5-bit Icp from a table over N and band holding g in [0.1, 0.4]; C sized at the worst lock
       point; the locked row ``loop_bandwidth``.
     - Row ``loop_bandwidth`` (model); ``line`` bench Kd table; model phase step per mode.
     - Kd table: yes. Row: no (model).
   * - DR6
     - Supply ripple is multiplied by the MDLL: the replaced cycle absorbs (N − 1)·ΔT, 21–90 ps at
       N = 10 with 26 dB of rejection.
     - major
     - The ripple bench runs the line in MDLL mode; PSRR of vreg ≥ 45 dB at 5 MHz from a cascoded
       follower (raised to 51 dB by R2-4).
     - Row ``ripple_jitter``; ``reg`` bench PSRR at 5 MHz.
     - reg PSRR: yes. Ripple bench in CI (CI runs of 3ad2cdb and f3eb606): 3.92, 10.25 and 4.69 ps at tt, ss
       and ff at clk_out.
   * - DR7
     - CI time: separate transistor runs for lock and the model comparison, trim searches and
       faults on long rows summed to 270–350 CPU-min.
     - major
     - One ``loop`` command bench a corner; duty trimmed by alterparam in one run; faults aimed at
       short benches; a CI time table.
     - CI log's per-bench times, recorded in the README.
     - yes: CI's run of f3eb606 took 74 min 19 s; the per-bench times are in the README
   * - DR8
     - The icp override accepted code 0 (open loop) and codes giving g > 2 at N = 20.
     - minor
     - ICP register refuses 0 and codes outside the safe set for the current N (STATUS.err).
     - Logic bench.
     - yes (logic bench)
   * - DR9
     - The period-error budget's terms summed to 22 ps, not the 20 written.
     - minor
     - Budget restated as 22 ps (limit 40).
     - Arithmetic in the plan.
     - yes
   * - R2-1
     - Locked at 25 MHz × 20; MODE written to N = 4 before the reference moves to 100 MHz: for a
       while the target is 100 MHz, BRACKET sets cal_fail, and nothing leads out of it; only ``en``
       recovers, against relock without reset.
     - critical
     - cal_fail is a status flag, not a stop: the sequencer keeps retrying from PRESET and clears
       cal_fail on lock (doc/logic.rst).
     - Model relock sweep changing N and reference separately, in both orders, with a gap longer
       than one search; logic bench case.
     - logic bench: yes (relock 83 and 95 cycles on the seed model); model sweep: no
   * - R2-2
     - A target 1.25× a band's centre is kept by BRACKET at the span's edge (vctrl 1.60 V at
       1.89 V); a legal drift to 1.71 V lowers the top to 1.46 V and the clock loses lock with no
       mode change.
     - major
     - BRACKET tests at guarded limits inside the span common to all supplies and temperatures;
       band overlap sized for it.
     - Model runs that calibrate at one supply and temperature extreme and drift to the other.
     - no (logic, model)
   * - R2-3
     - BRACKET reads the band at both ends of the span, but the filter's preset has one source
       (pre_v, mid-span) and the logic cannot force the pump: both readings repeat SEARCH, and a
       target outside the band ends in cal_fail.
     - major
     - Low and high preset voltages from ``bias`` and a two-bit preset select into ``lpf``;
       vctrl returns to pre_v before TRACK and those cycles count in the relock budget.
     - ``lpf``/``bias`` preset bench at each setting; model relock budget.
     - presets and select built (bias bench); relock budget: no
   * - R2-4
     - Ripple at N = 20 (25 MHz × 20 = 500 MHz): the replaced cycle absorbs 19·ΔT, about twice
       N = 10's, 16 ps against 12; a bench injecting every 10 cycles passes.
     - major
     - Ripple bench injects every 20 cycles (25 MHz, N = 20) as well as every 10; vreg rejection
       target raised to ≥ 51 dB at 5 MHz.
     - Row ``ripple_jitter`` at N = 20; ``reg`` bench PSRR at 5 MHz.
     - ripple bench at tt, outside CI: 9.2 ps at N = 10 and 19.1 ps at N = 20, unmet; the
       reference path on vdd carries 15.5 ps of it (doc/notes/ripple-reference-path.md)
   * - R2-5
     - The agreement figure barely sees loop gain: after a 100 ps step the first error is imposed
       in both runs, so g = 0.58 against 0.40 differs by only 18% of the step and passes, hiding a
       bandwidth above fref/10.
     - major
     - Keep the locked figure, and also hold the model–transistor difference to 20% of the
       transistors' peak error after the imposed first cycle, plus a reference-period step.
     - ``loop`` bench's model comparison.
     - no (model comparison)
   * - RV1
     - The park came after fb's compared edge: the window opened 0.81 ns after A's Nth fall through
       e1, a level shifter and two latch gates, while fb rose 0.50 ns after it; every compare was a
       1.4 ns UP and vctrl ran to the top at every corner.
     - critical
     - Count fb's falls and decode a period ahead; one flop clocked by fb's fall parks the ring;
       en_fb low at least 150 ps before fb's next rise.
     - ``loop`` bench transistor run margins (own row ``window_margin`` ≥ 150 ps at every corner);
       ``window`` bench.
     - tt: yes, margins 573/530/496 ps (CI run of 564bcd1); ss, ff: the bench stops at its start search
   * - RV2
     - A reference edge entered late and uncompared through the en_ref latch's aperture (75 ps
       after mid-swing, A raised 210–290 ps late), and the detector opened on the raw window.
     - major
     - en_ref sets only once parked and after refd has been low for 150 ps; refd, fb and the
       window pass one replica path into the detector, and the HLD samples that window on that
       reference edge.
     - ``window`` bench ``count_errors`` = 0, with a start at band 0's top.
     - yes: window bench at tt, 0 count errors, fast start 0 wrong-sign
   * - RV3
     - No speed margin at ss: 587.5 MHz on the schematic at 1.71 V, and a drawn ring runs at 0.45–0.8
       of it; near the top of the span the regulator rejects only 33–38 dB.
     - critical
     - Own row ``range_high_margin`` (625 MHz on the schematic at every corner and end); every
       500 MHz lock point where the regulator rejects at least 51 dB.
     - ``line`` bench row; ``reg`` bench across the span; ``ripple`` bench.
     - yes: line bench, 637.7 MHz least (ss, 125 °C, 1.71 V); reg 53.4 dB least; ripple bench outside CI
   * - RV4
     - The detector's outputs, sized for 13 fF, passed no charge below 200 ps into the pump's 30 fF
       input at ss; the pump alone gave −53 to +53 ps of offset over corners and vctrl.
     - critical
     - Detector outputs sized for the pump's input; the pump balanced at the lock points.
     - ``pdcp`` bench: own rows ``detector_offset`` (±15 ps, 10 mismatch samples) and
       ``dead_zone`` (5 ps) at every corner.
     - pdcp runs: dead zone met (2.2 ps worst); offset not met
   * - RV5
     - The compared edges crossed separate minimum-size level shifters: an estimated 20–40 ps at
       3σ between the paths, against 10 ps.
     - major
     - Shifters on compared paths sized for matching.
     - ``pdcp`` bench with 10 mismatch samples; ``duty`` bench.
     - pdcp runs with 10 samples: offset not met; duty bench met
   * - RV6
     - An icp table over N and band cannot hold g in [0.1, 0.4]: bias current 6.9–15 µA and Kd
       1.45–2.1 ns/V over corners, 7–9:1 in all.
     - major
     - The pump's unit current is taken from the line's starve bias; icp from N, band and the half
       band that BRACKET finds.
     - Model prints g at every lock point; row ``loop_bandwidth``; row ``relock``.
     - model_bw runs: g 0.08–0.98, not met
   * - RV7
     - BIAS (256 cycles, 2.56 µs at 100 MHz) was shorter than the regulator's 4–7 µs settling.
     - minor
     - BIAS 1,024 cycles.
     - Model cold start at 100 MHz at every corner.
     - logic: yes (BIAS 1,024); model cold start: no
   * - RV8
     - The seed model's hand-set 80 ps shifters and 25 ps gates locked where the transistors could
       not.
     - major
     - Every delay on the window path fitted from the block benches of that corner.
     - ``loop`` bench's model step and margins against the transistor run.
     - fit: yes (model/fit.py); step comparison: outside CI, not run
   * - RV9
     - The loop bench took 62 minutes a corner at a 5 ps step; the seed model took 0.43 CPU-s a
       reference cycle.
     - major
     - The two-run loop bench at 200 steps a cycle; model at most 0.1 CPU-s a cycle.
     - CI's per-bench times in the README; the model bench prints its own cost.
     - partly: transistor run 16.9 CPU-min at tt; settling run and model bench outside CI
   * - RV10
     - Figures that could not fail: period error taken over cycles already held to 20 ps by the
       lock test, lock_cycles capped near 17 by the run's length, a stopped ring printing 0 MHz.
     - critical
     - Definitions of lock_cycles, period_error_ps and period_dev_max_ps that the lock test does
       not bound; a stopped ring fails the line bench; runs long enough to see a lock at 50.
     - Measurement tests with a steady 30 ps error and a lock at cycle 45; ``line`` bench case of
       a dead band.
     - yes: measurement tests; line bench fails on a stopped ring
   * - RV11
     - The hand-back through e1's level shifter lands after fb's fall: the period after the
       injected edge is about 0.2 ns long and its duty 55%, while only the replaced period was
       measured.
     - critical
     - en_fb rises from A on vreg once the injected edge has raised it; en_ref falls once fb is
       high. Every period's deviation and the loop's duty are measured.
     - ``loop`` bench own rows ``period_deviation`` (40 ps) and ``loop_duty`` (47–53%).
     - tt: yes, period deviation 28.6 ps, duty 48.9–51.5%; ss, ff: no figure
   * - RV12
     - A transistor run started at the model's vctrl measures the fit: 0.5% of D is 100 ps of start
       error.
     - major
     - Start at the transistor ring's own 500 MHz vctrl, found in the same bench; at least 5 held
       cycles settled within ±5 ps, or the run fails.
     - ``loop`` bench transistor run.
     - tt: yes, held within 4.9 ps; ss, ff: no start found
   * - RV13
     - Two probes cannot place a target in a band's halves and also outside it; the 0.95× band-floor
       case takes a wrong step and relock passes 150 cycles.
     - major
     - BRACKET probes pre_lo, pre_v and pre_hi; icp by half band; relock 124 cycles, 148 with a
       step to a neighbour.
     - Model relock sweep; logic bench.
     - logic bench: yes; model relock sweep: no
   * - RV14
     - The full false-lock grid (180 runs a corner) did not fit the model's CPU budget.
     - minor
     - CI runs the locked grid (11 range-edge modes × 8 starts, 50% duty, 100 cycles); the whole
       grid is ``make sweeps``, with its results recorded.
     - ``model`` bench; ``make sweeps`` record.
     - model bench outside CI; make sweeps not run
   * - RV15
     - A dead ring in TRACK (a start at vctrl = 0) gives the detector no window and no pulse; vctrl
       stays until TRACK's timeout.
     - minor
     - No window for two reference cycles is a dead ring in TRACK as in LOCKED: back to PRESET.
     - Logic bench; model false-lock sweep from vctrl = 0.
     - logic bench: yes; model sweep from 0 V: not with the logic yet

Review of the corners
---------------------

RV16–RV31 come from a review held once the loop first held lock at three corners. It reran the
whole transistor loop from pre_v at tt, ran the pdcp bench at tt with 10 samples and at ss −40 °C,
probed the pump, the reference path and the line in small decks, drove the fitted model and the
RTL through relock, harmonic-start and cold-start cases, and audited the benches' figures with
mutations. RV32–RV36 come from one reading of the plan as revised after it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs yet
   * - RV16
     - The replaced period was read at osc, while the forwarded clock is clk_out, behind the
       output buffer's duty loop, which moves edges after a replaced cycle.
     - major
     - The transistor run prints period error, period deviation and duty at clk_out, and the
       same at osc under other names.
     - ``loop`` bench rows ``period_error``, ``period_deviation``, ``loop_duty`` at clk_out.
     - yes: CI run of acb3e6e, clk_out 13.5, 28.8, 19.7 ps against osc 13.7, 26.7, 19.8 ps at tt, ss, ff
   * - RV17
     - ``bandwidth_ratio_max`` came from a first-order formula of the fitted gain, which cannot
       show the peaking that the model has at ss.
     - major
     - −3 dB bandwidth from each lock point's simulated phase step; the formula beside it.
     - ``model_bw`` and ``model`` benches, rows ``loop_bandwidth``, ``loop_bandwidth_short``.
     - yes: model bench 0.053, 0.053 and 0.057 at tt, ss and ff (formula 0.057, 0.052, 0.052), CI run of acb3e6e
   * - RV18
     - Power halved, the worst duty taken as the best, the least margin as the greatest, false
       locks, window count errors or logic failures forced to 0, the worst relock taken as the
       least, a restart ending on a harmonic counted as locked: every test still passed.
     - critical
     - Every printed figure is assembled by a function with a known-answer test, unequal values
       in both orders where it picks a worst, and a garbled input that fails.
     - pytest, each mutation tried on a scratch copy.
     - yes: every mutation listed fails a pytest test on a scratch copy (not committed)
   * - RV19
     - The logic bench's loop uses hand-set parameters marked not fitted, and its checks stood in
       the README without that caveat.
     - minor
     - Run the bench around the fitted model, or say plainly that it does not; retire the seed
       model's files once nothing uses them.
     - ``logic`` bench; README and ``doc/logic.rst``.
     - said plainly in the README and doc/logic.rst; the bench still runs on the seed model (pending)
   * - RV20
     - With no fast compare at all, ``window_fast_sign`` = 0 passes.
     - minor
     - Own row ``window_fast_seen`` ≥ 3.
     - ``window`` bench.
     - yes: fast start alone at tt, 8 compares, 0 of the wrong sign
   * - RV21
     - pdcp held vctrl at a voltage chosen from vdd alone (1.00 V at ff, where 500 MHz lies at
       0.88 V).
     - major
     - A short ring run in the bench finds the corner's 500 MHz point.
     - ``pdcp`` bench.
     - no: a pdcp bench with ring runs gave 0.981, 1.099 and 0.882 V but costs too much for CI (pending)
   * - RV22
     - The noise budget took a 6 pF filter and a 5 µA unit as constants, against 5.46–6.91 pF
       fitted and the logic's icp table.
     - minor
     - Fitted filter capacitance and the logic's icp code.
     - ``model`` bench, row ``jitter_rms``.
     - yes: tt, 6.164 pF, code 4, 2.37 ps (model estimate)
   * - RV23
     - N written, then the reference moved 1–2 µs later: the pass bracketed the old target, TRACK
       in a band that cannot reach the new one ends only by its 64-cycle time-out, 174–236
       cycles in all.
     - critical
     - TRACK exits early on far_q in 8 windows running with vctrl beyond pre_hi + δ or below
       pre_lo − δ and still pushed outward; the bound worked for a change at any point of a pass.
     - Relock sweep with writes then reference changes at 0.5–4 µs, changes in each state of a
       pass; ``doc/logic.rst``.
     - yes: 143, 162 and 129 cycles at tt, ss and ff in the model bench, CI run of acb3e6e; the 162 is the cold drift (pending)
   * - RV24
     - The sweep's start voltage was clamped to the fitted span: at tt the 2.00 and 3.00·Tref
       starts of the band-2 modes ran at 1.75·Tref, and false_locks = 0 was met on starts never
       made.
     - critical
     - The line fitted over every vctrl the loop can reach; each start prints the N·T/Tref it
       reached; an own row holds every start within 2%.
     - ``model`` bench, own row ``false_lock_starts``.
     - yes: 0.10, 0.21 and 0.10% at tt, ss and ff (model bench, CI run of acb3e6e)
   * - RV25
     - The fitted model settles at +39 to +46 ps of replaced-period error at ss, 37 MHz × 8, and
       34–38 ps at tt near 435 MHz × 5, while the row is held at 500 MHz and N = 10 alone.
     - major
     - The model bench prints the worst replaced-period error over the mode table (model
       estimate); RV26–RV29 reduce it.
     - ``model`` bench, ``mode_period_error_max_ps``.
     - yes: 44.1, 66.5 and 21.4 ps at tt, ss and ff (model estimate, CI run of acb3e6e)
   * - RV26
     - pdcp at tt, 10 samples: −79.7 to +41.2 ps. The pump's steering pair has about 70 mV of
       overdrive, and its switch node (about 60 fF) jumps by the pair's Vgs mismatch at each
       switch-over.
     - critical
     - Pair and replica in nfet_01v8_lvt, a cascode between the sink array and the switch node,
       replica sinks sized for matching, detector replica paths larger or swapped.
     - ``pdcp`` bench, row ``detector_offset`` (10 samples a corner).
     - no: a pump with the fix gave the pump's part -1.9 to +3.0 ps in 5 tt samples but has not run in the loop (attempt 4, not in the tree)
   * - RV27
     - The idle buffer cannot sink the source current in DN-only time: 5 ps of history-dependent
       offset.
     - major
     - A push-pull idle buffer that sources and sinks the full current; pdcp runs windows in
       sequence.
     - ``pdcp`` bench.
     - no: push-pull buffer in attempt 4, not in the tree
   * - RV28
     - ref_in to refm moves −0.228 ps per mV of vdd, 72% of it in the delay cells: about 11 of
       the 15.5 ps that the reference path adds at N = 20.
     - major
     - The reference delay on a quiet rail or on vreg; the ripple bench in CI at three corners
       under its row's name.
     - ``ripple`` bench, row ``ripple_jitter``; ``loop`` bench window margins.
     - yes: 3.92, 10.25 and 4.69 ps at tt, ss and ff in CI's runs of 3ad2cdb and f3eb606; margins 543, 424, 631 ps.
       On vrq refm fell 0.79–1.31 ns after refd, past the divider's two-dinvd guard, so a ring
       parked in the reference's high phase took its rest as an injected edge (window bench near
       2x, settling run at ff); the guard is now four dinvd (doc/notes/divn-guard-refm-fall.md), and
       refm falls within 0.16 ns of refd (RP1)
   * - RV29
     - The injected edge is late by 9.4, 27.8 and 47.2 ps after parks of 100 ps, 400 ps and 4 ns:
       the stages behind the selected tap keep switching and meet the tap mux's idle tristates in
       park-dependent states.
     - critical
     - The stages behind the selected tap are gated off by band, so the line stops there.
     - ``loop`` bench park fit, own row ``park_memory`` (5 ps after a 400 ps park); ``line``
       bench rows.
     - yes: park memory −7.9, −3.7 and −9.3 ps at tt, ss and ff from the loop bench's park fit in CI (was +25.3 at ss); the rest is vreg rising while the ring is parked (pending)
   * - RV30
     - pdcp at ss, −40 °C, 1.71 V, nominal: +45.4 ps, and the offset row never ran at −40 °C.
     - major
     - The detector rows at both temperature and supply ends; the pd and reg benches start inside
       their corner's span.
     - ``pdcp`` bench, own row ``detector_offset_ends``.
     - no: +8.2 ps at ss, -40 C, 1.71 V with the attempt-4 pump, not in the tree; row detector_offset_ends not written
   * - RV31
     - CI took 72–85 minutes on 8 cores before the ripple bench, the extracted line and the flow.
     - major
     - The settling run ends once its lock has held its count; each bench's CPU time in the
       README; CI at most 90 minutes.
     - CI log; README time table.
     - yes: the settling run ends at its lock; the fit runs are shared between the loop, model and model_bw benches (doc/notes/ci-fit-runs-repeated.md); CI printed 74 min 19 s (CI run of f3eb606), each bench's time in the README
   * - RV32
     - A lock near a span end keeps lag_q one way (a noiseless run's static offset), so an exit on
       8 one-way windows fires before TRACK's 16 lock cycles; at ff a band's 250 MHz may lie
       below pre_lo.
     - critical
     - The exit needs far_q in every counted window and vctrl beyond the presets, pushed outward;
       the line bench prints each band at pre_lo and pre_hi, own row ``preset_cover``.
     - ``line`` bench; logic bench; relock sweep.
     - yes: Icarus case at a span end, 0 exits in 200 cycles; no early exit at the start of any relock run; ss -40 C only on the event line; preset_cover 21.0-62.6 MHz at ss and ff
   * - RV33
     - A small reference rise just after BRACKET takes the target past the band's end: 153
       cycles with a whole new pass, 212 if only the time-out ends TRACK.
     - critical
     - From the early exit, bracket the neighbouring band at once; the bound worked at g = 0.1.
     - Relock sweep; ``doc/logic.rst``.
     - yes: changes just after BRACKET relocked in 121 and 92 cycles at tt, 113 at ff
   * - RV34
     - A 3.00·Tref start below the level shifters' floor counts edges that the transistors never
       make.
     - major
     - The floor fitted as lost edges; such starts made in the slower band where the ring is
       live; dead-ring starts run 160 cycles and end locked.
     - ``model`` bench.
     - yes at tt: 3.00 Tref starts of the band-0 modes made in band 1; 22 dead-ring starts, all locked
   * - RV35
     - With the unit tracking the starve bias, code 31 reaches about 228 µA, over the idle
       buffer's sink.
     - major
     - Buffer, pair, cascode and arrays sized for 250 µA; pdcp runs the top code at both ends of
       the span.
     - ``cp`` and ``pdcp`` benches.
     - no: attempt-4 pump sized for 250 uA; code 31 at the ends missed (pending)
   * - RV36
     - With the new runs CI would take 69–96 minutes on 8 perfectly packed cores.
     - major
     - Time table rebuilt from measured times; CI prints its total; the detector's extra
       conditions nominal only.
     - CI log; README.
     - yes: time table in the README from CI's run of f3eb606 (74 min 19 s in all); the detector's
       extra conditions are not built (pending pump-detector-repairs)
   * - RP1
     - Cold or at low supply refm falls after divn's guard; at ss, −40 °C, 1.71 V never (100 MHz).
     - critical
     - Short first-cell pull-up, wider rail follower.
     - ``refpath`` bench.
     - yes: refm low ≥ 1,132 ps before it

Review of the output buffer's duty loop
---------------------------------------

The output buffer became a duty-correction loop (a skew stage steered by an integrator of
clk_out's average against vdd/2) after the osc level shifter alone left 43.8% at ff with mismatch.
That change to the architecture had one independent reading, by hand calculation only; its
figures are estimates, not simulated. The block benches in the next section have since measured
OB2 to OB4, and the loop bench OB1. OB2 and OB3 are open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs yet
   * - OB1
     - The skew stage moves both edges of clk_out, so a 20 ps period error of the replaced cycle
       moves the control voltage 10–15 mV and the forwarded edges by an estimated 6–10 ps over the
       next periods; the loop bench took its period figures at osc, before the buffer.
     - major
     - Correct only the edge the link does not use, or narrow the loop to about a tenth of the
       lowest reference.
     - Loop bench period figures at clk_out as well as osc, with the duty loop settled.
     - yes: the replaced period at clk_out less that at osc, −0.15, +2.0 and −0.19 ps at tt, ss
       and ff (transistor-mode runs, schematic); period error met at clk_out at every corner
   * - OB2
     - Each park holds clk_out low and drives the control voltage to a rail; the first cycles
       after a restart run an estimated 75–85% duty at ss, and settling (about 100 ns) is only 1.6
       times shorter than TRACK's 16-cycle lock at 100 MHz.
     - major
     - Hold the integrator outside TRACK and LOCKED or while a low phase lasts over two periods;
       clamp the control voltage inside its span.
     - Duty bench started from both rails at every corner, at 500, 400 and 250 MHz, printing the
       settling time.
     - ``tb/obuf_start.sp`` at tt, ss and ff: yes, duty settles, restart duty unmet (see below);
       hold not built
   * - OB3
     - At ff the skew stage's span is 47–63%, so 50% sits near the bottom and only 1.5–2.5 points
       of downward correction remain at 500 MHz.
     - major
     - Size the skew devices so that 50% sits mid-span at every corner, or widen the integrator's
       swing.
     - Injected ±100 ps of skew at osc at every corner and crossing; 30 samples at ff.
     - ``tb/obuf_skew.sp`` at tt, ss and ff: yes, +100 ps at ff left at 51.6%; at ff, 1.71 V,
       125 °C and at ss, −40 °C: corrected; no 30 samples
   * - OB4
     - Stability shown only by a settled reading; the loop gain moves about 8:1 over corners.
     - minor
     - Show a step response.
     - A ±2% duty step at osc at each corner.
     - ``tb/obuf_step.sp`` at tt, ss and ff: yes, met
   * - OB5
     - At 250 MHz the sense ripple doubles and the duty span halves.
     - minor
     - State duty per mode.
     - Duty bench at 250 and 400 MHz.
     - no
   * - OB6
     - The loop's own offset, up to about 1–1.3% at 3σ, exceeds the buffer's 0.5% budget line,
       though inside 47–53%.
     - minor
     - Larger mirror or a cascode; budget restated.
     - Duty bench mismatch samples.
     - yes (duty bench)
   * - OB7
     - The buffer's noise, after the ring and unsuppressed, is not in the jitter budget.
     - minor
     - Add the buffer's ``.noise`` at its settled control voltage.
     - Jitter budget.
     - no
   * - OB8
     - The ripple bench judges cycles while the control voltage is still settling from its start.
     - minor
     - Judge after it has settled.
     - Ripple bench.
     - no
   * - OB9
     - About 0.1–0.3 mW and 600–800 µm² more, and the buffer draws about 25–30 µW with en low.
     - minor
     - Budgets and block table restated; an enable.
     - Loop bench power.
     - no

Runs of the duty loop alone
---------------------------

Three block benches run obuf at 500 MHz from osc through 2 kΩ into the line driver (clkbuf_16, 30 fF
of wire, 1 pF), schematic, 5 ps steps, one run a corner (no mismatch, no crossings).
``tb/obuf_start.sp`` starts the control voltage ve at vss and at vdd. A park leaves it at vdd.

.. list-table:: Start from a rail at 500 MHz (settling at 400 and 250 MHz in the last column)
   :header-rows: 1

   * - Corner, start
     - First period (%)
     - Outside 47–53% (ns)
     - Within 0.5 points (ns)
     - Same, 400 / 250 MHz (ns)
     - Settled duty (%), ve (V)
   * - tt, vdd
     - 69.3
     - 69
     - 137
     - 147 / 178
     - 50.10, 0.72
   * - tt, vss
     - 43.1
     - 53
     - 125
     - 142 / 170
     - 50.05, 0.72
   * - ss, vdd
     - 78.9
     - 81
     - 162
     - 171 / 195
     - 50.05, 0.79
   * - ss, vss
     - 36.7
     - 88
     - 164
     - 176 / 207
     - 50.00, 0.79
   * - ff, vdd
     - 63.1
     - 57
     - 115
     - 124 / 162
     - 50.10, 0.68
   * - ff, vss
     - 46.1
     - 9
     - 95
     - 107 / 122
     - 50.10, 0.68

``tb/obuf_skew.sp`` moves osc's falling edge by ±100 ps. Two more copies at ±700 ps pin ve at the
ends of its span, 0.21–0.22 V and 1.70–1.89 V. ``tb/obuf_step.sp`` steps osc's duty by 2 points
three times (50 to 52, back to 50, then to 48%).

.. list-table:: Skew and steps at 500 MHz
   :header-rows: 1

   * - Corner
     - +100 ps: duty (%), ve (V), place in span
     - −100 ps: duty (%), ve (V), place in span
     - Steps: overshoot (% of step), settling to 0.2 points (ns), ve moved (mV)
   * - tt
     - 50.24, 0.47, 16%
     - 50.10, 0.84, 40%
     - ≤ 1.5, 40–47, 57–71
   * - ss
     - 49.98, 0.69, 32%
     - 50.10, 0.86, 44%
     - ≤ 4.6, 36–37, 31–35
   * - ff
     - 51.60, 0.27, 3%
     - 50.10, 0.88, 40%
     - ≤ 2.7, 44–50, 96–138

The loop settles from either rail at every corner and rate, and every settled duty of the start runs
lies within 0.4 points of 50%. OB2 stands. After a park clk_out runs 63–79% for its first periods
and stays outside 47–53% for 57–81 ns at 500 MHz, which is up to half of TRACK's 160 ns at 100 MHz
(``doc/notes/obuf-restart-duty.md``). The fix holds the integrator while the ring is parked, and
needs a signal from the logic. It is a proposal and is not built.

OB3 stands at ff. There, +100 ps of skew settles at 51.6% with ve 45 mV above the bottom of its
span, so the downward correction ends near 68 ps (3.4 points). At tt and ss the same skew is
corrected fully, with ve at 16% and 32% of its span, and so it is at two crossings (ff at 1.71 V
and 125 °C, 50.2% with ve at 18%; ss at −40 °C, 50.36% with ve at 12%). At ss and −40 °C the 85%
osc copy stops clk_out altogether, so its correction figure there means nothing, though it still
pins ve at the bottom of the span. The duty row still holds. On the duty bench at
ff (10 mismatch samples) osc ran 46.9–51.7%, which asks for at most about 35 ps of downward
correction, and clk_out ran 49.4–51.1% (``doc/notes/obuf-ff-down-correction.md``). A skew stage
moved down to centre 50% is a proposal, not built.

OB4 is met. Every step settles with at most 4.6% overshoot and no ringing. The skew stage's gain at
the working point moves 4.5:1 over corners (2 points for 31 mV at ss, 138 mV at ff), and the
settling time moves only from 36 to 50 ns.

Review of the BRACKET changes
-----------------------------

The relock sweep on the fitted model changed BRACKET twice: it now waits 8 cycles before its
windows at N = 4 and 5 (R2-3), and it stepped band only when pre_v and the probe beyond it
agreed. Both changes had one reading by hand of the RTL diff. SEARCH and BRACKET were then read
independently, band by band and probe by probe, for a line that is slow, right, fast, about twice
or half the target, or dead. That reading found BR3 to BR6, and BR3 changed the band rule again.
The band speeds below come from the line fits in ``model/fits`` (schematic, tt, ss and ff). What is
still open stands in ``signoff/pending`` under review-BR2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs yet
   * - BR1
     - At 100 MHz a 4-cycle settle read pre_hi 5–25 mV short at ss (the presets' time constant is
       about 20 ns), so 500 MHz from 100 MHz stepped off band 0 on every pass.
     - major
     - 8 settle cycles at N = 4 and 5, 4 elsewhere.
     - Model relock sweep at ss; logic bench.
     - logic bench: yes; relock sweep in CI (model bench, run of commit e5cbb75): at ss 30 of 31
       changes relocked, the miss a supply and temperature drift
   * - BR2
     - A line about twice as fast as the target reads slow at pre_hi (band 0 at ff), so BRACKET
       stepped to a faster band. With the new rule, a line that runs twice the target at pre_v as
       well still reads slow at both probes and steps the wrong way; SEARCH is expected never to
       leave BRACKET in such a band, which no run has shown.
     - major
     - Step only when pre_v and the probe beyond it agree; take the half from pre_v. Replaced by
       BR3's rule.
     - Model relock sweep at ff (41 of 41 relocked) and tt (35 of 35); logic bench, band 0 at 1.68
       times the target at pre_hi read slow there (``bracket_hi_*``, which the RTL of commit
       c6722df fails), and BRACKET entered at 1.9, 2.0 and 2.1 times the target at pre_v
       (``bracket_fast_*``).
     - logic bench: yes; relock sweep on BR3's rule in CI (model bench, run of commit e5cbb75):
       35, 31 and 41 changes at tt, ss and ff, one miss at ss on a supply and temperature drift
   * - BR3
     - With BR2's rule, band 0 entered at 1.9 to 2.1 times the target at pre_v (1.35 to 1.5 at
       pre_lo, after the reference fell while SEARCH handed over) and read slow at pre_v and
       pre_hi stepped off band 0, set cal_fail and took a second pass. If the late ring parks on
       its 2Nth fall, pre_hi reads fast instead, BRACKET kept band 0's upper half, and TRACK locked
       at twice the target (564.7 MHz against 282.4 MHz).
     - critical
     - A fast reading is never false. It needs fb's compared rise inside the window before the
       reference edge, and a slow line's window is shut when the harmonic detector samples it,
       while a line past the late park can read slow. So a fast reading at
       pre_lo steps the band slower whatever pre_v and pre_hi read, a step to a faster band needs
       slow readings at all three presets, and the upper half needs slow at pre_lo and pre_v.
     - Logic bench ``bracket_fast_*``: 1.9, 2.0 and 2.1 times the target at pre_v, read as it
       is, with every compare above 450 MHz read slow, and with the park above 450 MHz on the
       2Nth fall. The step and a lock on the fundamental within 150 cycles are checked.
     - logic bench: yes, 28 of 28 new checks pass; the RTL of commit a2d0b22 fails 7 of them;
       relock sweep: not rerun
   * - BR4
     - SEARCH never probes band 0. It takes band 0 whenever band 1 reads slow at pre_v, so
       BRACKET's pre_v probe is band 0's first reading. After a right SEARCH the chosen band runs
       at most 1.55 (tt), 1.54 (ss) or 1.58 (ff) times the target at pre_v, and bands 1 to 3 have
       already read fast there. A line about twice the target at pre_v reaches BRACKET only when
       the reference moves during calibration.
     - minor
     - None in the logic. BR3's rule handles the moved reference.
     - Logic bench ``bracket_fast_*``, which move the reference as SEARCH hands over.
     - logic bench: yes
   * - BR5
     - A band whose pre_lo is also past the late park reads slow at all three presets, as a
       target above the band does, and BRACKET steps faster. The logic's three verdicts cannot tell
       these apart.
     - minor
     - None in the logic. Band 0 runs 323, 237 and 465 MHz at pre_lo at tt, ss and ff, below its
       717 MHz at pre_v at ff, which read right in every relock change at ff. Only band 0 at
       pre_hi at ff (912 MHz in the fit, 927 MHz in the relock model) has read slow. A window
       open at both edges of ref_clk would show a line above twice the target at 50% duty, but a
       ring stuck parked shows the same, so the logic does not use it.
     - Model relock sweep at ff; the window bench's fast start at band 0's top (tt).
     - relock sweep at ff: yes, outside CI; no run at a crossing
   * - BR6
     - A line at about half the target parks to the following reference edge. slow_q then reads
       0, 1, 0, 1, and lag_q stays low in the compared cycles because fb's rise comes first, so a
       probe's vote sits exactly at its threshold of 2 of 4. The first event-level line read lag_q
       high in every slow cycle and did not show this.
     - minor
     - None. Any four windows in a row hold two Detect readings, so the vote is exact. A
       threshold of 3 would miss the harmonic. The event-level line now parks a slow ring to the
       next edge in the BRACKET cases.
     - Logic bench ``bracket_slow_*``: BRACKET entered at 0.53, 0.50 and 0.48 times the target at
       pre_v, which must step faster and lock on the fundamental.
     - logic bench: yes

Review of the line's layout plan
--------------------------------

The first drawn line (a single row, every terminal on a shared metal2 channel) ran at 0.51–0.58 of
its bare schematic. One independent reading of its plan, ``doc/layout.md``, and of the committed
script followed, by reading and hand calculation only, with no simulation. Its figures for wire
lengths come from the script's placement rules; the extracted loads it quotes come from
``doc/notes/line-layout-speed.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs yet
   * - LY1
     - The fastest band's loop is long: A, tap1, T, fb and nf carry 185 µm of channel track and
       47 risers (A 33 fF, T 36 fF, fb 28 fF extracted against 2 fF estimates), so band 00 reaches
       536, 395 and 749 MHz at tt, ss and ff, 0.58 of the schematic.
     - critical
     - Cell-style layout: each gate's drains joined inside its cell, only nets between cells on
       the channel, the ring's loop drawn as one cluster, nand3l and mux_hb off the loop path.
     - ``signoff/line.toml`` row ``drawn_range_high``.
     - yes: gate cells, loop nodes A 8.1, tap1 3.0, T 6.7, fb 6.3, nf 4.2, nr 4.4 fF (``make layout``); band 00 at 0.871, 0.866 and 0.881 of the bare schematic at tt, ss and ff (810.8, 592.3, 1133.1 MHz), ``signoff run signoff/line.toml``; A still above 4–7 fF
   * - LY2
     - 0.48 µm rails fed at one end droop 3–15 mV with the ring's current, and the droop goes
       while the ring is parked, which adds park memory.
     - major
     - Wide rails with straps, vreg fed at the fast loop's end, at most 1 mV of static drop.
     - Hand calculation; the park fit on the extracted line.
     - hand calculation only: 0.9 µm rails with metal4 plates tied every 5 µm, feed at the tristate quad, 2.3 Ω to s1 and 0.26 mV of drop; no local decap drawn; the park fit is not run on the extraction
   * - LY3
     - Slower bands carry longer stage and tap wires than band 00, so they lose a larger share of
       their speed, which endangers preset_cover (21 MHz of room at ff).
     - major
     - Fold the line so the taps return short; every band's drawn-to-schematic ratio within a
       few percent.
     - The line bench on the extracted line.
     - no: folded, but bands 01, 10 and 11 run at 0.834–0.847, 0.805–0.818 and 0.807–0.820 against 0.866–0.881 for band 00 (``line_alone`` bench by band); the line bench is not run on the extraction
   * - LY4
     - 4,747 µm² as first drawn, against 2,500.
     - major
     - Two rows mirrored about a shared vss rail, a band for the starve devices, series stacks on
       shared diffusion.
     - Area printed by ``make layout``.
     - yes: 2,206 µm² in one row (99.6 × 22.1 µm), not two rows
   * - LY5
     - nf and nr are matched by length, not by load (13.0 and 11.5 fF extracted), about 2–4 ps of
       static error against a 5 ps budget.
     - minor
     - muxfb, nand3l and nand2ls drawn as one mirrored cell with equal local straps.
     - Extracted fb-to-A against refm-to-A.
     - no: nf and nr within 0.2 fF, but the layout adds 9.5, 14.7 and 5.5 ps to fb-to-A less refd-to-A at tt, ss and ff (``line_paths`` bench), mostly on the fb path; not traced
   * - LY6
     - NMOS terminals in metal3 through via stacks add load, let the two bands drift apart and
       block metal3 for straps, decap and pins.
     - minor
     - Drains joined in li1 or metal1 in each cell; metal3 for rail straps and pins only.
     - As LY1.
     - yes: li1 straps, metal2 tracks, metal3 for risers and rail ties only; DRC and LVS pass
   * - LY7
     - vbn runs 150 µm in metal2 beside switching tracks (154 fF of coupling), so line activity
       reaches the starve mirrors, the pump's unit and the reference's quiet rail.
     - minor
     - vbn in its own shielded band along the starve gates, at most 1 fF from any switching net.
     - Extraction.
     - partly: vbn in metal1 under the vss plate with no signal track beside it; the largest coupling from a switching net is 2.7 fF
   * - LY8
     - The drawn block is judged only in band 00 at the top of vctrl, where the regulator rejects
       33–38 dB, not at a lock point; overlap, preset_cover and park memory are not run on it.
     - major
     - Judge it at pre_hi and run the line bench's rows on the extraction.
     - ``signoff/line.toml``; the line bench on the extracted line.
     - partly: own row ``drawn_pre_hi`` added, 641.7, 488.8 and 841.1 MHz at tt, ss and ff (``line_pre_hi`` bench), not met at ss (pending); the line bench's rows are not run on the extraction
   * - LY9
     - Tracks on the idle tristates' inner nodes and the gated stages' pm load T and feed park
       memory; Tb's track shifts osc's duty.
     - minor
     - Inner nodes as shared diffusion with no contact or track; Tb under 2 fF.
     - As LY1; the duty bench on the extracted line.
     - yes: pe, ne and pm joined in metal1 beside their diffusions with no track; Tb 1.1 fF
   * - LY10
     - Ties, antenna and fill: gate-only inputs may need antenna diodes at the top level, and fill
       beside A, T and fb is not extracted.
     - minor
     - Antenna check at the top level; fill blocked over the ring.
     - None yet.
     - no
