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
 ref_in ─▶[refbuf]─ ref_clk ──────────────────────────────────────────────▶[logic: rtl/redmul_ctrl.sv]
              │ refd ─▶ refm (delay)                                          sequencer, band search,
              ├───────────▶[mux_in: three states, hand-back on vreg]─A─┐      lock/LOL, registers
              │        en_ref, en_fb ▲            ▲ fb                  ▼        │ preset[1:0] band nsel
              │                      │            │         [vcdl: starved stages]─taps─▶[mux_tap]─T─▶[inv]─ fb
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
says. "CI run" is `signoff run signoff/redmul.toml` on commit 05de5b6, run by `.ci/run` in a fresh
clone on 2026-12-20 (verdict SIGNOFF OPEN; an earlier run of 564bcd1 gave the same figures); other
runs are named in the row. Rows not met stand in `signoff/pending` with
their reasons, and the verdict is SIGNOFF OPEN while any does.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | ≤ 250 | 90.0–102.6 | 85.3–92.7 | 89.5–104.1 | schematic, line bench, CI run, −40/125 °C × 1.71/1.89 V |
| Highest frequency, fastest band (MHz) | ≥ 500, own ≥ 625 | 761.0–1018 | 637.7–832.4 | 899.2–1221 | as above |
| Least band overlap (%) | ≥ 10 | 98.7–143.9 | 76.7–124.3 | 138.2–191.9 | as above |
| vreg rejection at 5 MHz, presets and 500 MHz point (dB) | ≥ 51 (own) | 54.5 | 55.6 | 53.4 | schematic, reg bench, CI run |
| Transistor loop started in lock at 500 MHz, N = 10 | held within ±5 ps | 10 periods every cycle, held spread 4.9 ps | no start found | start's operating point failed | schematic, loop bench transistor run, CI run |
| Period error of the replaced cycle (ps) | ≤ 40 (stretch 25) | 28.6 | — | — | as above |
| Worst period deviation (ps) | ≤ 40 (own) | 28.6 | — | — | as above |
| Output duty in the loop (%) | 47–53 (own) | 48.9–51.5 | — | — | as above |
| Window margins: park, entry, hand-back (ps) | ≥ 150 (own) | 573, 530, 496 | — | — | as above |
| Power, IP supply at 500 MHz (mW) | ≤ 14 | 1.81 | — | — | as above |
| 100 ps reference step | right sign | 128.8, −61.0, 13.6, −9.2 ps … | — | — | as above |
| Lock from preset (reference cycles) | ≤ 50 | not measured | — | — | settling run outside CI, unfinished (signoff/pending) |
| Output duty, 10 mismatch samples (%) | 47–53 | 49.45–51.17 | 49.42–51.22 | 49.44–51.12 | schematic, duty bench, CI run |
| Detector into pump: offset (ps), nominal; with mismatch | ±15 (own) | −12.0; −11.7 to +38.2 | −32.0; −45.0 to +41.0 | −11.5; −32.5 to +36.0 | schematic, pdcp bench, CI run (some samples gave no figure) |
| Detector into pump: dead zone (ps) | ≤ 5 (own) | 0.3 | 2.2 | 0.0 | as above, nominal |
| Window bench: count errors, wrong-sign compares | 0, 0 (own) | 0, 0 (4 slow, 8 fast compares) | — | — | schematic, window bench, CI run |
| Supply ripple, 20 mV at 5 MHz, N = 10 (ps p-p) | ≤ 12 | 7.0 | — | — | schematic, ripple bench at tt, outside CI, on the tree of commit ef56f14 (N = 20 not run) |
| Integrated rms jitter, 10 kHz–25 MHz (ps) | ≤ 12 (stretch 9) | 2.42 | 2.29 | 2.35 | model estimate from simulated sensitivities and device noise, `model/noise.py` run alone at each corner on the tree of commit 0634ee3, g = 0.3 taken |
| Loop bandwidth over fref, worst lock point; g range | ≤ 0.1; 0.1–0.4 (own) | 0.27; 0.11–0.75 | 0.12; 0.17–0.50 | 0.50; 0.08–0.98 | model fitted to the schematic, model_bw bench, CI run (icp table still from the seed line) |
| False or harmonic locks, 88 starts in TRACK | 0 | 18 not locked (starts at 0 and 0.36 V) | — | — | model fitted to the schematic, model bench at tt, outside CI, commit d51f312 |
| Logic bench checks, failures; unknown outputs after reset | ≥ 40, 0; 0 | 135, 0; 0 | | | RTL, logic and logic_reset benches, CI run |

The whole CI run took 2,706 s on 8 cores (45 minutes). Its
longest benches were model_bw at ff (the fit of the line, window path and pump is single-threaded),
the loop bench at tt (16.9 CPU-min, 19.8 min of wall time: ring runs, two open-loop runs and the
17-cycle transistor run at a 10 ps step), the window bench (four 12-cycle transistor loops side by
side) and the pdcp and duty benches (10 mismatch samples at each corner). Three benches run outside
CI because they cost more than its budget, and their rows stand in `signoff/pending`: the loop
bench's model side (`make loop-model`: the model's fit, the 60-cycle settling run, which passed 31
CPU-min at tt without finishing, and the model's step), the model bench (`make model-bench`: fit,
88-run false-lock sweep and jitter budget, about an hour of CPU a corner) and the ripple bench
(`make ripple`, about 35 CPU-min a corner).

Plots: `doc/plots/lock_tt.png` (the transistor run at tt: held cycles, then the 100 ps step;
`doc/plots/plot_lock.py`), `doc/plots/tuning_tt_125C_1v71.png` (line bench at tt, 125 °C, 1.71 V;
`doc/plots/plot_tuning.py`), both from the CI run, and `doc/plots/phase_noise_tt.png` (phase noise
by source, a model estimate from simulated sensitivities and device noise; `doc/plots/plot_noise.py`).

Open rows and parts, each with its reason and best figure, are in `signoff/pending`. The review
findings and the test or run that covers each are in `doc/design_review.rst`, and each design
failure met on the way has a note under `doc/notes/`.

## Use

Two commands, from the repository's root on a machine with the SKY130 kit under `$PDK_ROOT`,
ngspice, xschem, OpenVAF, Icarus Verilog and `signoff`:

    make loop     # main job: the whole transistor loop at typical, from the preset to lock
                  # (bench loop_whole, outside CI; over an hour of one core)
    make test     # builds the netlists, models and Python environment, then runs the tests

`signoff` is a tool this project needs: `signoff run signoff/redmul.toml` is the sign-off, run by
`.ci/run` on every landing, and only its verdict SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best. While designing, run one bench at one corner
with `signoff sim signoff/redmul.toml BENCH --corner tt -j 1 --out build/NAME`. Longer runs
outside CI: `make loop-model`, `make model-bench`, `make ripple`, `make sweeps`.

## Layout of the repository

`ip/` blocks (hand-written SPICE) · `xschem/` leaf cells · `rtl/` control logic · `tb/` benches ·
`model/` behavioural model, fit, noise budget and measurement code · `signoff/` configuration,
locked limits, pending list · `doc/` blocks, logic, model, noise, review table, failure notes,
plots · `tests/` pytest tests, cases and fault patches · `layout/`, `flow/` not built yet (see
`signoff/pending`).
