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
alone by `signoff/line.toml`. "CI run" is `.ci/run` on commit f3eb606 in a fresh clone with an
empty HOME, on 2026-12-22, the first with the models compiled for generic x86-64
(doc/notes/osdi-host-cpu.md); both sign-offs ended SIGNOFF OPEN. Rows not met stand in
`signoff/pending` with their reasons.

The datasheet for integrating the IP (pins, modes, register map, start-up timing and these figures by corner) is `doc/datasheet.md`.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | ≤ 250 | 83.1–94.6 | 78.7–85.1 | 83.2–96.3 | schematic, line bench, CI run, −40/125 °C × 1.71/1.89 V |
| Highest frequency, fastest band (MHz) | ≥ 500, own ≥ 625 | 747.2–980.1 | 626.5–801.2 | 887.1–1176.9 | as above |
| Drawn line alone, fastest band at the top of vctrl (MHz) | ≥ 500 (own, line.toml) | 810.8 | 592.3 | 1133.1 | extracted layout (capacitance only), line_alone bench, CI run (`signoff/line.toml`); 0.87 to 0.88 of the same block's bare schematic, the slower bands 0.80 to 0.85 |
| Drawn line, fastest band at pre_hi (MHz) | ≥ 500 (own, line.toml) | 641.7 | 488.8 | 841.1 | extracted line on the schematic regulator, bias and filter, line_pre_hi bench, CI run; 0.86 to 0.87 of the bare schematic (pending at ss); 500 MHz modes fail to calibrate at ss with the drawn line |
| Least band overlap (%) | ≥ 10 | 95.8–140.4 | 76.7–124.1 | 130.8–183.2 | schematic, line bench, CI run, −40/125 °C × 1.71/1.89 V |
| Preset intervals' least cover or overlap (MHz) | ≥ 0 (own) | 35.8–57.7 | 28.9–62.8 | 21.4–48.8 | as above |
| Ring running again after a band change (ns) | ≤ 20 (own) | 3.3–4.8 | 3.3–4.3 | 2.1–3.5 | as above |
| vreg rejection at 5 MHz, presets and 500 MHz point (dB) | ≥ 51 (own) | 56.8 | 57.7 | 54.7 | schematic, reg bench, CI run |
| Lock from pre_v, settling run (reference cycles) | ≤ 50 | 15 | 15 | 20 | schematic with fitted ring and divider, every other block as transistors, loop bench settling run, CI run |
| Lock from pre_v, every block as transistors (reference cycles) | ≤ 50 | 17 | — | — | schematic, `make loop` (bench loop_whole) at tt on a fresh clone of 1215ce6 with an empty HOME, settled error 15.9 ps, 16.9 CPU-min |
| Period error of the replaced cycle at clk_out (ps) | ≤ 40 (stretch 25) | 12.7 | 29.5 | 19.6 | schematic, loop bench transistor run, CI run |
| Same at osc (ps) | | 12.8 | 27.3 | 19.7 | as above |
| Worst period deviation at clk_out (ps) | ≤ 40 (own) | 12.7 | 29.5 | 19.6 | as above |
| Output duty in the loop at clk_out (%) | 47–53 (own) | 49.1 | 48.9 | 49.2 | as above, farthest from 50% |
| Window margins, least of park, entry, hand-back (ps) | ≥ 150 (own) | 543 | 424 | 631 | as above |
| refm at the mux from a 100 MHz reference: cycles missed; low before divn's guard ends (ps) | 0; ≥ 150 (own) | 0; 1,232–1,794 | 0; 1,341–1,993 | 0; 1,132–1,620 | schematic, refpath bench, CI run, −40/125 °C × 1.71/1.89 V |
| Count errors; step corrected the wrong way | 0; 0 (own) | 0; 0 | 0; 0 | 0; 0 | as above |
| Power, IP supply at 500 MHz (mW) | ≤ 14 | 1.65 | 1.67 | 1.84 | as above |
| Injected edge's extra delay after a 400 ps park (ps) | ±5 (own) | −8.3 | −3.8 | −9.7 | schematic, loop bench park fit, CI run (tt and ff pending) |
| Model against transistors, 100 ps step (% of step; tail %) | ≤ 20; ≤ 20 (own) | 4.0; 16.5 | 6.8; 30.1 | 2.6; 10.6 | model fitted at the corner against the transistor run, loop bench, CI run (the tail at ss pending) |
| Output duty, 10 mismatch samples (%) | 47–53 | 49.49–50.48 | 49.44–50.56 | 49.56–50.43 | schematic, duty bench, CI run |
| Detector into pump: offset with mismatch (ps) | ±15 (own) | −78.5 to +41.0 | −107.7 to +34.1 | −61.3 to +27.1 | schematic, pdcp bench, 10 samples, CI run (pending) |
| Window bench: count errors, wrong-sign compares; slow and fast compares seen | 0, 0; ≥ 3, ≥ 3 (own) | 0, 0; 7, 8 | — | — | schematic, window bench, CI run |
| Loop bandwidth over fref from phase steps, every mode | ≤ 0.1 | 0.064 | 0.051 | 0.053 | model fitted to the schematic, model bench, CI run |
| Loop gain g over every lock point | 0.1–0.4 (own) | 0.112–0.298 | 0.115–0.278 | 0.158–0.277 | as above |
| Supply ripple, 20 mV at 5 MHz (ps p-p at clk_out), worse of N = 10 and 20 | ≤ 12 | 3.92 | 10.25 | 4.69 | schematic, ripple bench, CI run (N = 20 the worse at each corner) |
| Integrated rms jitter, 10 kHz–25 MHz (ps) | ≤ 12 (stretch 9) | 1.57 | 1.43 | 1.16 | model estimate from simulated sensitivities and device noise, model bench, CI run |
| False or harmonic locks, 88 starts in TRACK; worst start off its intended N·T/Tref (%) | 0; ≤ 2 (own) | 0; 0.07 | 0; 0.25 | 0; 0.09 | model fitted to the schematic, model bench, CI run |
| Worst replaced-period error over the mode table (ps) | datasheet | 43.6 | 66.8 | 21.8 | model estimate, model bench, CI run |
| Model cost at N = 10 (CPU-s a reference cycle) | ≤ 0.1 | 0.065 | 0.063 | 0.063 | model bench, CI run |
| Relock after a change in the mode table (cycles, worst); changes | ≤ 150; ≥ 30 | 141; 56 | 162; 54 | 130; 63 | RTL with TRACK's early exit around the fitted model through d_cosim, model bench, CI run (at ss the miss is the cold drift; pending) |
| Cold start at 100 MHz, N = 5, BIAS of 1,024 cycles (cycles) | datasheet | 1,126 | 1,111 | 1,127 | as above |
| Logic bench checks, failures; unknown outputs after reset | ≥ 40, 0; 0 | 183, 0; 0 | | | RTL, logic and logic_reset benches, CI run; the logic bench's loop runs on the seed model with hand-set parameters, never fitted to the transistors |
| Logic through the OpenROAD flow: setup slack, hold slack (ns); derate (%); routing DRC, antenna and unrouted nets | ≥ 0, ≥ 0; ≥ 5; 0 | 0.911 (slow), 0.071 (fast); 5; 0 | | | routed logic on sky130hd, extracted, ss_100C_1v60 and ff_n40C_1v95 Liberty, logic_flow bench, CI run |

CI's run of f3eb606 took 74 min 19 s on 8 cores (the sign-off's spec checks 65 min, its faults
8.5 min), within the 90-minute aim; CI's run of fc2b334, before the reference path was mended,
took 64 min 28 s, with the ripple bench stopped early at ss. Before the fit runs were shared
(doc/notes/ci-fit-runs-repeated.md) CI's run of acb3e6e needed 107 minutes for its spec checks
alone. Per bench in CI's run of f3eb606, beside the other benches on the same cores (CPU time
where the bench prints it; the deck benches print none, so their runs' wall times are summed):

| Bench | Runs | CPU-min a corner (tt, ss, ff) | Wall time (min) |
|---|---|---|---|
| loop | 3 corners | 43.8, 41.8, 54.8 | 40.5, 38.6, 51.3 |
| model | 3 corners | 54.0, 53.3, 64.1 | 46.5, 46.9, 52.5 |
| model_bw | 3 corners | copies the model and loop benches' fit runs | 0.1 each |
| ripple | 3 corners | 23.0, 22.8, 22.7 | 20.6, 20.8, 18.0 |
| window | tt | 19.8 (ngspice) | 22.5 |
| pdcp | 33 runs | not printed | 44.6 summed, 12.8 from first start to last end |
| line | 12 runs | not printed | 40.6 summed, 8.0 |
| duty | 30 runs | not printed | 31.2 summed, 10.4 |
| refpath | 12 runs | not printed | 15.9 summed, 3.8 |
| reg | 3 runs | not printed | 9.8 summed, 8.7 |
| logic, logic_flow, logic_reset | 1 each | not printed | 8.5, 7.2, under 0.1 |
| faults (model_bw with the pump doubled, pdcp with up and dn swapped, logic) | 3 | not printed | 8.5 in all |

The whole transistor loop from pre_v (`make loop`) runs outside CI. `make crossings` runs each
block's shortest bench at the corners CI leaves out; its one run is in `doc/crossings.md`,
failures too. The output buffer's own benches (`tb/obuf_start.sp`, `tb/obuf_skew.sp`,
`tb/obuf_step.sp`) and their figures are in `doc/design_review.rst`.

Plots: `doc/plots/lock_whole_tt.png` (the whole transistor loop from pre_v at tt, `make loop` on a
fresh clone of 1215ce6),
`doc/plots/lock_tt.png` (the loop bench's settling run and transistor run at tt, CI run;
`doc/plots/plot_lock.py` draws both), `doc/plots/tuning_tt_125C_1v71.png` (line bench at tt, 125 °C, 1.71 V;
`doc/plots/plot_tuning.py`) and `doc/plots/phase_noise_tt.png` (phase noise by source, a model
estimate from simulated sensitivities and device noise; `doc/plots/plot_noise.py`) and
`doc/plots/line_layout.png` (the drawn line, from its GDS; `doc/plots/plot_layout.py`).

Open rows and parts, each with its reason and best figure, are in `signoff/pending`. The review
findings and the test or run that covers each are in `doc/design_review.rst`, the attempts made at
rows still unmet are under `doc/attempts/`, and each design failure met on the way has a note
under `doc/notes/`.

## Use

Two commands, from the repository's root on a machine with the SKY130 kit under `$PDK_ROOT`,
ngspice, xschem, OpenVAF, Icarus Verilog, Magic, Netgen, OpenROAD with Yosys,
OpenROAD-flow-scripts at `$FLOW_HOME` and `signoff`:

    make loop     # main job: the whole transistor loop at typical, from pre_v to lock
                  # (bench loop_whole, outside CI; 17 CPU-min and 17 min of wall time alone)
    make test     # builds the netlists, models and Python environment, then runs the tests

`signoff` is a tool this project needs: `signoff run signoff/redmul.toml` is the sign-off, and
`signoff run signoff/line.toml` the drawn line's (DRC, LVS, its extraction's rows and its layout
fault). `.ci/run` runs both on every landing, and only the verdict SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best. While designing, run one bench at one corner
with `signoff sim signoff/redmul.toml BENCH --corner tt -j 1 --out build/NAME`. Longer runs
outside CI or beside it: `make loop-model` (the loop bench at tt), `make model-bench` (the model
bench at every corner), `make ripple` (the ripple bench alone at every corner), `make sweeps`,
`make crossings`. `make flow` runs the logic's OpenROAD flow
alone, as CI's bench logic_flow does.

## Layout of the repository

`ip/` blocks (hand-written SPICE) · `xschem/` leaf cells · `rtl/` control logic · `tb/` benches ·
`model/` behavioural model, fit, noise budget and measurement code · `signoff/` configuration,
locked limits, pending list · `doc/` blocks, logic, model, noise, review table, failure notes,
plots · `tests/` pytest tests, cases and fault patches · `layout/` the line's Magic script
(`make layout`) · `flow/` the logic's OpenROAD flow (`make flow`).
