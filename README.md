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
loads) or from the behavioural model fitted to them, as its Source column says. The line is drawn
(`doc/layout.md`), but the benches below still simulate its schematic; the drawn block is judged
alone by `signoff/line.toml`. "CI run" is `.ci/run` on commit acb3e6e in a fresh clone with an empty HOME, on 2026-12-21,
with the line stopped behind its tap, the reference delay on its quiet rail and TRACK's early exit;
"earlier CI run" is the one on commit e5cbb75. Rows not met stand in `signoff/pending` with their
reasons.

The datasheet for integrating the IP (pins, modes, register map, start-up timing and these figures by corner) is `doc/datasheet.md`.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | ≤ 250 | 83.1–94.7 | 78.8–85.1 | 83.4–96.6 | schematic, line bench, CI run, −40/125 °C × 1.71/1.89 V |
| Highest frequency, fastest band (MHz) | ≥ 500, own ≥ 625 | 747.1–980.4 | 626.4–801.3 | 887.4–1177 | as above |
| Drawn line alone, fastest band at the top of vctrl (MHz) | ≥ 500 (own, line.toml) | 810.8 | 592.3 | 1133.1 | extracted layout (capacitance only), line_alone bench, `signoff run signoff/line.toml` on this tree; 0.87 to 0.88 of the same block's bare schematic, the slower bands 0.80 to 0.85 |
| Drawn line, fastest band at pre_hi (MHz) | ≥ 500 (own, line.toml) | 641.7 | 488.8 | 841.1 | extracted line on the schematic regulator, bias and filter, line_pre_hi bench, as above; 0.86 to 0.87 of the bare schematic (pending at ss) |
| Least band overlap (%) | ≥ 10 | 95.4–140.8 | 77.1–124.0 | 130.4–183.0 | as above |
| Preset intervals' least cover or overlap (MHz) | ≥ 0 (own) | 35.6–57.4 | 29.1–62.6 | 21.0–48.5 | as above |
| Ring running again after a band change (ns) | ≤ 20 (own) | 3.3–4.7 | 3.2–4.3 | 1.8–3.5 | as above |
| vreg rejection at 5 MHz, presets and 500 MHz point (dB) | ≥ 51 (own) | 54.7–57.7 over the three corners | | | schematic, reg bench, CI run |
| Lock from pre_v, settling run (reference cycles) | ≤ 50 | 24 | 17 | no lock seen | schematic with fitted ring and divider, loop bench settling run, CI run (at ff the fitted divider's en_ref came after the reference edge; pending) |
| Lock from pre_v, every block as transistors (reference cycles) | ≤ 50 | 17 | — | — | schematic, `make loop` (bench loop_whole) at tt, 32.1 CPU-min of ngspice, tree of f7b9bd4 |
| Period error of the replaced cycle at clk_out (ps) | ≤ 40 (stretch 25) | 13.5 | 28.8 | 19.7 | schematic, loop bench transistor run, CI run |
| Same at osc (ps) | | 13.7 | 26.7 | 19.8 | as above |
| Worst period deviation at clk_out (ps) | ≤ 40 (own) | 13.5 | 28.8 | 19.7 | as above |
| Output duty in the loop at clk_out (%) | 47–53 (own) | 49.0 | 48.8 | 49.1 | as above, farthest from 50% |
| Window margins, least of park, entry, hand-back (ps) | ≥ 150 (own) | 551 | 425 | 643 | as above |
| Count errors; step corrected the wrong way | 0; 0 (own) | 0; 0 | 0; 0 | 0; 0 | as above |
| Power, IP supply at 500 MHz (mW) | ≤ 14 | 1.65 | 1.67 | 1.84 | as above |
| Injected edge's extra delay after a 400 ps park (ps) | ±5 (own) | −7.9 | −3.7 | — | schematic, loop bench park fit, CI run |
| Model against transistors, 100 ps step (% of step; tail %) | ≤ 20; ≤ 20 (own) | 2.4; 9.9 | 8.8; 38.9 | — | model fitted at the corner against the transistor run, loop bench, CI run |
| Output duty, 10 mismatch samples (%) | 47–53 | 49.50–50.48 | 49.45–50.54 | 49.56–50.43 (9 samples; sample 7 stopped on a time step, pending) | schematic, duty bench, CI run |
| Detector into pump: offset with mismatch (ps) | ±15 (own) | −79.7 to +41.2 | −122.1 to +32.9 | −62.7 to +25.1 | schematic, pdcp bench, 10 samples, earlier CI run (pump and detector unchanged) |
| Window bench: count errors, wrong-sign compares; fast compares seen | 0, 0; ≥ 3 (own) | 3, 0; 8 | — | — | schematic, window bench, CI run (the count errors are the start near 2×) |
| Loop bandwidth over fref from phase steps, every mode | ≤ 0.1 | 0.053 | 0.053 | 0.057 | model fitted to the schematic, model bench, CI run |
| Loop gain g over every lock point | 0.1–0.4 (own) | 0.112–0.298 | 0.115–0.278 | 0.158–0.277 | as above |
| Supply ripple, 20 mV at 5 MHz (ps p-p at clk_out), worse of N = 10 and 20 | ≤ 12 | 4.64 | no figure | 4.98 | schematic, ripple bench, CI run (now outside CI, `make ripple`) |
| Integrated rms jitter, 10 kHz–25 MHz (ps) | ≤ 12 (stretch 9) | 1.57 | 1.43 | — | model estimate from simulated sensitivities and device noise, model bench, CI run |
| False or harmonic locks, 88 starts in TRACK; worst start off its intended N·T/Tref (%) | 0; ≤ 2 (own) | 0; 0.10 | 0; 0.21 | 0; 0.10 | model fitted to the schematic, model bench, CI run |
| Worst replaced-period error over the mode table (ps) | datasheet | 44.1 | 66.5 | 21.4 | model estimate, model bench, CI run |
| Model cost at N = 10 (CPU-s a reference cycle) | ≤ 0.1 | 0.091 | 0.070 | 0.085 | model bench, CI run |
| Relock after a change in the mode table (cycles, worst); changes | ≤ 150; ≥ 30 | 143; 56 | 162; 54 | 129; 63 | RTL with TRACK's early exit around the fitted model through d_cosim, model bench, CI run (at ss the miss is the cold drift) |
| Cold start at 100 MHz, N = 5, BIAS of 1,024 cycles (cycles) | datasheet | 1,125 | 1,097 | 1,126 | as above |
| Logic bench checks, failures; unknown outputs after reset | ≥ 40, 0; 0 | 183, 0; 0 | | | RTL, logic and logic_reset benches, CI run; the logic bench's loop runs on the seed model with hand-set parameters, never fitted to the transistors |
| Logic through the OpenROAD flow: setup slack, hold slack (ns); derate (%); routing DRC, antenna and unrouted nets | ≥ 0, ≥ 0; ≥ 5; 0 | 0.911 (slow), 0.071 (fast); 5; 0 | | | routed logic on sky130hd, extracted, ss_100C_1v60 and ff_n40C_1v95 Liberty, logic_flow bench in one `signoff sim` run before CI, 4.2 CPU-min and 4.2 min of wall time |

The CI run took about 130 minutes on 8 cores with the ripple bench in, well over the 90-minute
aim, so the ripple bench runs outside CI again (`make ripple`). Its longest bench was the loop
bench, whose model fit (every band swept from vdd down to the level shifters' floor) took 69
minutes of wall time at ff in one thread; the fit now sweeps its four bands side by side. Per
bench, in CPU-minutes a corner: the loop bench's transistor run 14–16 and its settling run about
14, the model bench's fit 24–37, false-lock sweep 15 and relock sweep 24–28, the ripple bench
34–36. The whole transistor loop from pre_v (`make loop`) also runs outside CI.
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
ngspice, xschem, OpenVAF, Icarus Verilog, Magic, Netgen, OpenROAD with Yosys,
OpenROAD-flow-scripts at `$FLOW_HOME` and `signoff`:

    make loop     # main job: the whole transistor loop at typical, from pre_v to lock
                  # (bench loop_whole, outside CI; about 34 CPU-min, 50 min of wall time)
    make test     # builds the netlists, models and Python environment, then runs the tests

`signoff` is a tool this project needs: `signoff run signoff/redmul.toml` is the sign-off, and
`signoff run signoff/line.toml` the drawn line's (DRC, LVS, its extraction's rows and its layout
fault). `.ci/run` runs both on every landing, and only the verdict SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best. While designing, run one bench at one corner
with `signoff sim signoff/redmul.toml BENCH --corner tt -j 1 --out build/NAME`. Longer runs
outside CI: `make loop-model` (the loop bench at tt), `make model-bench` (the model bench at every
corner), `make ripple`, `make sweeps`, `make crossings`. `make flow` runs the logic's OpenROAD flow
alone, as CI's bench logic_flow does.

## Layout of the repository

`ip/` blocks (hand-written SPICE) · `xschem/` leaf cells · `rtl/` control logic · `tb/` benches ·
`model/` behavioural model, fit, noise budget and measurement code · `signoff/` configuration,
locked limits, pending list · `doc/` blocks, logic, model, noise, review table, failure notes,
plots · `tests/` pytest tests, cases and fault patches · `layout/` the line's Magic script
(`make layout`) · `flow/` the logic's OpenROAD flow (`make flow`).
