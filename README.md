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
 ref_in ─▶[refbuf]─ ref_clk ───────────────────────────────────────────▶ (logic, not built yet)
              │ refd
              ├────────────▶[mux_in]─A─▶[vcdl: starved stages]─taps─▶[mux_tap]─T─▶[inv]─fb─┐
              │       en_ref, en_fb ▲  ▲ fb                                  │ band          │
              │                     │  └─────────────────────────────────────┼───────────────┘
              │                     │                          T, Tb ─▶[ls]─ osc ─▶[obuf]─▶ clk_out
              │             [divn: TSPC ÷N, window]◀─ osc, e1v, fbv (level shifters)
              ▼                     │ win
          [pd: window-gated PFD, HLD, steering, retiming]─ slow_q, lag_q, far_q ─▶ (logic)
              │ up, dn
          [cp: replica-biased, 5-bit × 5 µA]─ vctrl ─[lpf: MIM + preset]─▶[reg: cascoded native
          [bias: beta multiplier, res_high_po, pre_v replica]                follower]─ vreg ─▶ ring
```

Ports, levels and the timing contract between blocks: `doc/blocks.md`.

## Results

All figures are from transistor-level schematics (junction areas and estimated wire loads, no
extracted layout), run by `signoff run signoff/redmul.toml` on commit 702196f on 2026-12-20 (the
run that `.ci/run` makes), unless a row says otherwise. Nothing here is from the model, and no
random jitter or phase noise is estimated yet.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | ≤ 250 | 96.6–109.3 | 91.7–98.7 | 95.9–110.8 | line bench, −40/125 °C × 1.71/1.89 V |
| Highest frequency, fastest band (MHz) | ≥ 500 | 698.7–970.9 | 587.5–792.3 | 816.9–1161 | line bench, as above |
| Least band overlap (%) | ≥ 10 | 63.4–105.8 | 44.0–88.0 | 95.7–149.4 | line bench, as above |
| vreg rejection of vdd ripple at 5 MHz (dB) | ≥ 51 (own row) | 67.4 | 72.5 | 60.8 | reg bench |
| pre_v / vreg at pre_v / vreg top (V) | — | 1.076 / 1.025 / 1.221 | 1.064 / 1.036 / 1.177 | 1.105 / 1.039 / 1.274 | reg bench |
| Lock, whole transistor loop, 500 MHz, N = 10 (reference cycles) | ≤ 50 | no lock | no lock | no lock | loop bench: every compare an UP, vctrl to the top (doc/notes/loop-window-after-fb.md) |
| Period error of the replaced cycle (ps), power (mW) | ≤ 40, ≤ 14 | not measured | not measured | not measured | loop bench prints them over locked cycles only |
| A's rising edges between replaced edges, starts 3% / 20% slow | N = 10 | 10–30 / 10 | — | — | window bench, tt; the 30 is a late, uncompared entry (doc/notes/window-late-entry.md) |
| Start near 2× harmonic | ends at N | dead ring | — | — | window bench, tt: operating point failed (doc/notes/window-harm2-op.md) |

That run took 4,138 s on 8 cores: the three loop runs about 62 minutes each (36 reference
cycles; about 1.7 CPU-minutes a cycle), the window bench's three starts up to 33 minutes side by
side, the twelve line runs about 7 minutes each, the reg bench about 5 minutes a corner.

Open rows, with their reasons, are listed in `signoff/pending`; `doc/design_review.rst` says which
review finding each run covers. Block benches (`cp`, `pd`, `divn`, `obuf`, `bias`) carry no rows
and run with `signoff sim signoff/redmul.toml NAME --corner tt`; their last figures are in the
failure notes under `doc/notes/`.

Plots: `doc/plots/tuning_tt_125C_1v71.png` (line bench, tt, 125 °C, 1.71 V, from the run above;
made by `doc/plots/plot_tuning.py`) and `doc/plots/lock_tt.png` (loop bench, tt, from the run above,
which did not lock; made by `doc/plots/plot_lock.py`).

## Use

Two commands, from the repository's root on a machine with the SKY130 kit under `$PDK_ROOT`,
ngspice, xschem, OpenVAF and `signoff`:

    make loop     # main job: builds the netlists and runs the whole transistor loop at typical
                  # (about an hour of one core; it does not lock yet: see signoff/pending)
    make test     # builds everything and passes the measurement code's tests (pytest)

`signoff` is a tool this project needs: `signoff run signoff/redmul.toml` is the sign-off, run by
`.ci/run` on every landing, and only its verdict SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best. One bench at one corner while designing:
`signoff sim signoff/redmul.toml BENCH --corner tt`.

## Layout of the repository

`ip/` blocks (hand-written SPICE) · `xschem/` leaf cells · `tb/` benches · `model/` behavioural
model and measurement code · `signoff/` configuration, locked limits, pending list · `doc/` review
table, block contract, logic description, failure notes, plots · `tests/` pytest tests and cases ·
`rtl/`, `layout/`, `flow/` not built yet (see `signoff/pending`).
