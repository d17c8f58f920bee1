# REDMUL

REDMUL is a multiplying delay-locked loop (MDLL) clock IP on the SKY130 kit at 1.8 V. It multiplies
a 25–100 MHz reference by 4, 5, 8, 10, 16 or 20 to a 250–500 MHz forwarded clock for a die-to-die
link. It follows the reset-free anti-harmonic MDLL of "A Reset-Free Anti-Harmonic Programmable
MDLL-Based Frequency Multiplier" (Park, Kim and Kim): once every N output cycles a clean reference
edge replaces the ring's recirculating edge, a window-gated detector compares the two, and a
one-flop harmonic lock detector turns the detector's outputs to UP whenever the line is slow enough
to sit on a harmonic.

## Block diagram

```
 ref_in ─┬─▶[refbuf]─ ref_clk ─────────────────────────────────────────────▶[logic: rtl/redmul_ctrl.sv]
         │       └─ refd ─▶ divn                                              sequencer, band search,
         └─▶[delay on vrq]                                                    lock/LOL, registers
              │ refm (quiet rail)                                               │ preset[1:0] band nsel
              ├───────────▶[mux_in: three states, hand-back on vreg]─A─┐
              │        en_ref, en_fb ▲            ▲ fb                  ▼
              │                      │            │    [vcdl: stops behind its tap]─taps─▶[mux_tap]─T─▶[inv]─ fb
              │    [divn: TSPC ÷N on fb's falls, park flop]◀─ fbv (ls)            │ T, Tb
              ▼                      │ win                          [ls]─ osc ─▶[obuf: duty loop]─▶ clk_out
          [pd: matched replica paths, PFD, HLD, steering, retiming]─ slow_q, lag_q, far_q ─▶ logic
              │ up, dn
          [cp: replica-biased, unit from vbn, 5-bit]─ vctrl ─[lpf: MIM, 2-bit preset]─▶[reg: cascoded
          [bias: beta multiplier, res_high_po, pre_lo/pre_v/pre_hi replicas]              native follower]─ vreg ─▶ ring
```

Ports, levels and the timing of one reference cycle are in `doc/blocks.md`, the logic in
`doc/logic.rst`, the model in `doc/model.md`, the jitter budget in `doc/noise.md`.

## Results

Every figure below comes from transistor-level schematics (junction areas and estimated wire
loads; no layout is drawn yet) or from the behavioural model fitted to them, as its Source column
says. "CI run" is `.ci/run` on commit e5cbb75 in a fresh clone with an empty HOME, on 2026-12-21:
its sign-off passed 33 of its 43 rows and ended SIGNOFF OPEN, every failure on the pending list.
Rows not met stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | ≤ 250 | 90.0–102.6 | 85.3–92.7 | 89.5–104.1 | schematic, line bench, CI run, −40/125 °C × 1.71/1.89 V |
| Highest frequency, fastest band (MHz) | ≥ 500, own ≥ 625 | 761.0–1018 | 637.7–832.4 | 899.2–1221 | as above |
| Least band overlap (%) | ≥ 10 | 98.7–143.9 | 76.7–124.3 | 138.2–191.9 | as above |
| vreg rejection at 5 MHz, presets and 500 MHz point (dB) | ≥ 51 (own) | 54.5 | 55.6 | 53.4 | schematic, reg bench, CI run |
| Lock from pre_v, settling run (reference cycles) | ≤ 50 | 22 | 42 | no run | schematic with fitted ring and divider, loop bench settling run, CI run (at ff its operating point fails) |
| Lock from pre_v, every block as transistors (reference cycles) | ≤ 50 | 24 | — | — | schematic, `make loop` (bench loop_whole) at tt, 31.6 CPU-min of ngspice, tree of commit d62fc93 |
| Transistor run held cycles: spread (ps) | ±5 | 0.33 | 0.22 | 0.13 | schematic, loop bench transistor run, CI run |
| Period error of the replaced cycle (ps) | ≤ 40 (stretch 25) | 12.5 | 33.3 | 24.4 | as above |
| Worst period deviation (ps) | ≤ 40 (own) | 12.5 | 33.3 | 24.4 | as above |
| Output duty in the loop (%) | 47–53 (own) | 49.1–50.1 | 48.7–50.2 | 49.1–50.1 | as above |
| Window margins, least of park, entry, hand-back (ps) | ≥ 150 (own) | 492 | 428 | 657 | as above |
| Count errors; step corrected the wrong way | 0; 0 (own) | 0; 0 | 0; 0 | 0; 0 | as above |
| Power, IP supply at 500 MHz (mW) | ≤ 14 | 1.80 | 1.83 | 1.98 | as above |
| Model against transistors, 100 ps step (% of step; tail %) | ≤ 20; ≤ 20 (own) | 11.7; 13.0 | 53.6; 71.4 | 13.8; 31.6 | model fitted at the corner against the transistor run, loop bench, CI run |
| Output duty, 10 mismatch samples (%) | 47–53 | 49.45–51.17 | 49.42–51.22 | 49.44–51.12 | schematic, duty bench, CI run |
| Detector into pump: offset with mismatch (ps) | ±15 (own) | −79.7 to +41.2 | −122.1 to +32.9 | −62.7 to +25.1 | schematic, pdcp bench, 10 samples, CI run |
| Detector into pump: dead zone (ps); gain (µA) | ≤ 5; ≥ 20 (own) | 0.45; 48.1 | 0.15; 50.9 | 0.0; 47.8 | as above, nominal |
| Window bench: count errors, wrong-sign compares | 0, 0 (own) | 0, 0 (4 slow compares seen) | — | — | schematic, window bench, CI run |
| Loop bandwidth over fref, worst lock point; g range | ≤ 0.1; 0.1–0.4 (own) | 0.056; 0.125–0.294 | 0.059; 0.131–0.309 | 0.059; 0.152–0.308 | model fitted to the schematic, model_bw bench, CI run |
| Loop bandwidth over fref, every mode (model bench) | ≤ 0.1 | 0.056 | 0.059 | 0.059 | model fitted to the schematic, model bench, CI run |
| Supply ripple, 20 mV at 5 MHz (ps p-p at clk_out), N = 10; N = 20 | ≤ 12 | 9.2; 19.1 | — | — | schematic, ripple bench at tt, outside CI, tree of commit 5d55c01 |
| Integrated rms jitter, 10 kHz–25 MHz (ps) | ≤ 12 (stretch 9) | 2.38 | 2.24 | 1.28 | model estimate from simulated sensitivities and device noise, model bench, CI run |
| False or harmonic locks, 88 starts in TRACK | 0 | 0 | 0 | 0 | model fitted to the schematic, model bench, CI run (starts the logic sends to PRESET end as their mode's restart from pre_v) |
| Model cost at N = 10 (CPU-s a reference cycle) | ≤ 0.1 | 0.058 | 0.057 | 0.070 | as above |
| Relock after a change in the mode table (cycles, worst); changes | ≤ 150; ≥ 30 | 136; 58 | 162; 53 | 129; 65 | RTL with TRACK's early exit around the fitted model through d_cosim, the model bench's relock sweep run alone (writes then reference changes, changes inside a pass; at ss the miss is the cold drift, 102 without it) |
| Cold start at 100 MHz, N = 5, BIAS of 1,024 cycles (cycles) | datasheet | 1,120 | 1,097 | 1,125 | as above |
| Logic bench checks, failures; unknown outputs after reset | ≥ 40, 0; 0 | 183, 0; 0 | | | RTL, logic and logic_reset benches on the logic with TRACK's early exit; the logic bench's loop runs on the seed model with hand-set parameters, never fitted to the transistors |

The CI run took 85 minutes on 8 cores, 74 of them for the sign-off's rows and 10 for
the faults. The loop bench is its longest: 67.4, 61.7 and 50.1 CPU-min at tt, ss and ff (the block
and park fits, the 62-cycle settling run, the 28-cycle transistor run and the model's step), in
two threads, 43 to 69 minutes of wall time a corner. The model bench follows, at 45, 44 and 56
CPU-min a corner in four worker folders (fit, 88-run false-lock sweep, jitter budget, relock
sweep and cold start), then the window bench (four 12-cycle transistor loops side by side, tt),
the pdcp and duty benches (10 mismatch samples a corner) and model_bw. Two runs stay outside CI
because they cost more than its budget: the ripple bench (`make ripple`, about 25 CPU-min a
corner, its row in `signoff/pending`) and the whole transistor loop from pre_v (`make loop`).
`make crossings` runs each block's shortest bench at the corners CI leaves out; its one run is in
`doc/crossings.md`, failures too. The output buffer's own benches (`tb/obuf_start.sp`,
`tb/obuf_skew.sp`, `tb/obuf_step.sp`) and their figures are in `doc/design_review.rst`.

Plots: `doc/plots/lock_whole_tt.png` (the whole transistor loop from pre_v at tt, `make loop`),
`doc/plots/lock_tt.png` (the loop bench's settling run and transistor run; `doc/plots/plot_lock.py`
draws both), `doc/plots/tuning_tt_125C_1v71.png` (line bench at tt, 125 °C, 1.71 V;
`doc/plots/plot_tuning.py`) and `doc/plots/phase_noise_tt.png` (phase noise by source, a model
estimate from simulated sensitivities and device noise; `doc/plots/plot_noise.py`).

Open rows and parts, each with its reason and best figure, are in `signoff/pending`. The review
findings and the test or run that covers each are in `doc/design_review.rst`, the attempts made at
rows still unmet are under `doc/attempts/`, and each design failure met on the way has a note
under `doc/notes/`.

## Use

Two commands, from the repository's root on a machine with the SKY130 kit under `$PDK_ROOT`,
ngspice, xschem, OpenVAF, Icarus Verilog and `signoff`:

    make loop     # main job: the whole transistor loop at typical, from pre_v to lock
                  # (bench loop_whole, outside CI; about 34 CPU-min, 50 min of wall time)
    make test     # builds the netlists, models and Python environment, then runs the tests

`signoff` is a tool this project needs: `signoff run signoff/redmul.toml` is the sign-off, run by
`.ci/run` on every landing, and only its verdict SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best. While designing, run one bench at one corner
with `signoff sim signoff/redmul.toml BENCH --corner tt -j 1 --out build/NAME`. Longer runs
outside CI: `make loop-model` (the loop bench at tt), `make model-bench` (the model bench at every
corner), `make ripple`, `make sweeps`, `make crossings`.

## Layout of the repository

`ip/` blocks (hand-written SPICE) · `xschem/` leaf cells · `rtl/` control logic · `tb/` benches ·
`model/` behavioural model, fit, noise budget and measurement code · `signoff/` configuration,
locked limits, pending list · `doc/` blocks, logic, model, noise, review table, failure notes,
plots · `tests/` pytest tests, cases and fault patches · `layout/`, `flow/` not built yet (see
`signoff/pending`).
