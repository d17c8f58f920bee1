REDMUL design review
====================

Two reviews of the plan were held before design work. Each looked only at the requirements and the
plan, and worked by reading, hand calculation and small event models; no circuit was simulated in
them. DR1–DR9 are the first review's findings, R2-1 … R2-5 the second's. Every fix keeps every limit
as the specification states it. "Runs yet" says whether the covering test or run exists in this
repository now; a test that does not run yet is listed in ``signoff/pending``.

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
     - no (logic, model)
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
     - reg PSRR: yes. Ripple bench: no.
   * - DR7
     - CI time: separate transistor runs for lock and the model comparison, trim searches and
       faults on long rows summed to 270–350 CPU-min.
     - major
     - One ``loop`` command bench a corner; duty trimmed by alterparam in one run; faults aimed at
       short benches; a CI time table.
     - CI log's per-bench times, recorded in the README.
     - partly (loop bench yes; duty, faults no)
   * - DR8
     - The icp override accepted code 0 (open loop) and codes giving g > 2 at N = 20.
     - minor
     - ICP register refuses 0 and codes outside the safe set for the current N (STATUS.err).
     - Logic bench.
     - no (logic)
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
     - no (logic, model)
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
     - no (preset ends not built)
   * - R2-4
     - Ripple at N = 20 (25 MHz × 20 = 500 MHz): the replaced cycle absorbs 19·ΔT, about twice
       N = 10's, 16 ps against 12; a bench injecting every 10 cycles passes.
     - major
     - Ripple bench injects every 20 cycles (25 MHz, N = 20) as well as every 10; vreg rejection
       target raised to ≥ 51 dB at 5 MHz.
     - Row ``ripple_jitter`` at N = 20; ``reg`` bench PSRR at 5 MHz.
     - reg PSRR: yes. Ripple bench: no.
   * - R2-5
     - The agreement figure barely sees loop gain: after a 100 ps step the first error is imposed
       in both runs, so g = 0.58 against 0.40 differs by only 18% of the step and passes, hiding a
       bandwidth above fref/10.
     - major
     - Keep the locked figure, and also hold the model–transistor difference to 20% of the
       transistors' peak error after the imposed first cycle, plus a reference-period step.
     - ``loop`` bench's model comparison.
     - no (model comparison)
