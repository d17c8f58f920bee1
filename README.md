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

RESULTS_TABLE

## Use

Two commands, from the repository's root on a machine with the SKY130 kit under `$PDK_ROOT`,
ngspice, xschem, OpenVAF and `signoff`:

    make loop     # main job: builds the netlists and runs the whole transistor loop at typical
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
