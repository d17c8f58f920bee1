# REDMUL jitter budget

The jitter budget estimates the integrated rms jitter of the forwarded clock at 500 MHz from a
50 MHz reference (N = 10), from 10 kHz to 25 MHz, with the reference's own jitter excluded. It is a
model estimate from simulated sensitivities and device noise. ngspice has no periodic noise
analysis and its devices are silent in transient, so no transient run here carries random noise.
Every figure below is from the schematic netlists (junction areas and estimated wire loads), not
from an extracted layout.

## Method

The budget lives in `model/noise.py` and writes its decks with `tb/noise_decks.py`. At the corner
it is run at, it takes these steps:

1. It finds the vctrl at which the ring of band 0 runs at 500 MHz, by the secant method on short
   free-running runs of the regulator, bias, ring and the ring's loads. A second run 20 mV higher
   gives dT/dvctrl and dT/dvreg.
2. It traces the ring's path from the leaf gates' netlists: the shortest cycle of toggling nodes
   from `A` through the band's tap.
3. One transient of the free-running ring puts 16 charge kicks of 0.25 fC on each ring node: seven
   across each transition and one in each level, three periods apart. A least-squares fit of every
   node's rising and falling crossings gives each kick's time shift, leaving out the 1.25 periods
   after each kick while the ring's swing recovers, and taking a smooth drift for vreg's slow
   settling. The shift per charge at each phase is the node's impulse sensitivity in s/C.
4. At each kick's phase, `.noise` runs on every gate that drives the node, with all of its pins
   held at the voltages of that instant in the same transient. The held output's current is the
   gate's noise current into the node, device by device, thermal and flicker apart.
5. `.noise` of the regulator and bias gives vreg's noise with the ring as its mean current.
   `.noise` of the pump with up and dn both on gives its output current noise into vctrl.
6. The sources are combined with the sensitivities, and the MDLL's reset and loop shape the
   result.

The ring's period noise follows Hajimiri and Lee's impulse-sensitivity method. White current noise of
density S(τ) into a node of sensitivity h(τ) adds a variance of ½∫h²S dτ to each period.
Flicker is slow, so each device adds a period error of (∫h·√S_1/f dτ)·ν(t), where ν is a unit
flicker process. This assumes that a device's flicker current keeps its sign over the cycle,
which holds for a pull-up or a pull-down device. vreg's noise adds dT/dvreg · vreg(t) to each
period.

The reference edge replaces the ring's edge once every N periods. Within reference cycle k the
output edge j (edge 0 is the reference's) carries the sum of the ring's first j period errors
plus j·d[k], where d[k] is the period error that vctrl sets. The detector sees the Nth edge, and
the type-I loop gives d[k+1] = (1 − g)·d[k] − (g/N)·(sum of the cycle's N errors) + the pump's
noise. The pump's noise charge in one on-time moves vctrl by q/C and the period by 2·Kd·q/C. The
spectrum of this cyclostationary sequence is found exactly by lifting it to vectors of N edges,
then integrated over the band.

## Assumptions

| Quantity | Value | Source |
|---|---|---|
| Loop gain g | the 500 MHz lock point's | from the fitted line and pump and the logic's icp table |
| Loop capacitance C | the corner's fitted value (5.46-6.91 pF over the corners) | the model fit's ac run on vctrl (`model/fit.py`) |
| Pump code | the logic's code at that lock point | the icp table of `rtl/redmul_ctrl.sv` for N, band and half |
| Pump on-time at lock | 150 ps | near the detector's minimum pulse |

The model bench passes g, C and the code of the lock point where the loop settles at 500 MHz
from 50 MHz, so the pump's noise is that of the code the logic uses there.

The bias block's noise on vbn into the stages' starve devices, the reference's path (refbuf and
mux_in's reference gate), the detector's timing noise, and the output level shifter and buffer
are not in the budget.

## Use

Inside a signoff command bench whose `cell` lists every leaf cell, call

    import noise
    result = noise.budget(os.environ["SIGNOFF_DIR"], g, c_loop, icp_code, band=band)

`result["jitter_rms_ps"]` is the total, and `result["jitter_<source>_ps"]` gives each source:
`ring_thermal`, `ring_flicker`, `supply` and `pump`. The decks and `budget.json` go in
`noise/` under the run folder. To run the budget alone, give a scratch configuration that
includes `signoff/redmul.limits.toml`, the library and cells of `signoff/redmul.toml`, and a
bench with `command = "build/venv/bin/python3 model/noise.py"` and the loop bench's `cell` list.
Then run `signoff sim CONFIG noise --corner tt -j 1 --out DIR`. Its arguments give g, C in pF,
the pump code and the band (`model/noise.py 0.19 6.16 10 0`), as the model bench prints them. `noise.regain(result, g)` applies another loop gain to a
finished budget without simulating, with the pump's noise kept at the budget's own code.
One corner costs about 4.5 to 5 CPU-minutes in band 0 (267 s at tt, 306 s at ss, 309 s at ff),
most of it the kick transient.
Band 1 has seven ring nodes and costs more (574 s at ff at a 5 ps step).

`doc/plots/plot_noise.py BUDGET_JSON RUN_NAME OUT_PNG` plots the phase noise by source.

## Results

The figures below come from the noise bench run alone at each corner (`build/h-noise/tt7`, `ss5`,
`ff6`), on the schematic netlists of the tree at that time, with g = 0.3 at every corner. Each is
a model estimate from simulated sensitivities and device noise. The limit is 12 ps, the stretch
9 ps and the design target 7 ps.

| Corner | vctrl (V) | Kd (ns/V) | Ring thermal (ps) | Ring flicker (ps) | Regulator (ps) | Pump (ps) | Total (ps rms) |
|---|---|---|---|---|---|---|---|
| tt | 0.991 | 1.87 | 2.27 | 0.28 | 0.76 | 0.21 | 2.42 |
| ss | 1.111 | 1.29 | 2.18 | 0.24 | 0.63 | 0.18 | 2.29 |
| ff | 0.890 | 2.54 | 2.17 | 0.26 | 0.82 | 0.23 | 2.35 |

The model bench (`tb/model.py`, bench model) runs the same budget in the band where the
loop locks at 500 MHz, with the loop gain of that lock point from the fitted line and pump and the
logic's icp table. Its runs (`build/h-model/full/tt`, `ss`, `ff`) gave the figures below,
again model estimates from simulated sensitivities and device noise on the schematic.

| Corner | Band | g | vctrl (V) | Ring thermal (ps) | Ring flicker (ps) | Regulator (ps) | Pump (ps) | Total (ps rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.187 | 0.991 | 2.22 | 0.30 | 0.79 | 0.21 | 2.39 |
| ss | 0 | 0.195 | 1.111 | 2.14 | 0.26 | 0.64 | 0.18 | 2.26 |
| ff | 1 | 0.237 | 1.115 | 1.17 | 0.25 | 0.43 | 0.17 | 1.29 |

After the model's ring took mux_in's hold latch, the bench under its CI name gave totals of
2.38 ps at tt and 2.24 ps at ss (tree of commit bb3ec2c) and 1.28 ps at ff (tree of 5d55c01),
with g = 0.135 at ss. It prints only the total, so the split above is from the earlier runs.
With the fitted capacitance and the logic's code in place of 6 pF and g·C/(2·N·Kd), the model
bench at tt (`build/h-model/model_tt`, code of commit 7bec6d5) took band 0, g = 0.125, code 4
and 6.164 pF, and gave 2.37 ps. ss and ff were not run with this change.

The ring's own thermal noise dominates at every corner. Its period jitter is about 1.3-1.4 ps,
and a free-running ring would show about -93.4 dBc/Hz at 1 MHz at tt (a figure of merit near
155 dB at its 0.19 mW). The reference edge removes the ring's accumulated error every ten periods,
so the output's spectrum lies near -124 dBc/Hz up to 1 MHz and rises to about -119 dBc/Hz near
10 MHz. The reset and the loop leave the ring's flicker at about 0.3 ps. The regulator's noise on
vreg (15 nV/sqrt(Hz) at 1 MHz and 6 nV/sqrt(Hz) at 10 MHz at tt, mostly flicker) is the second
source.

The total hardly depends on g. At tt it moves from 2.39 ps at g = 0.1 to 2.45 ps at g = 0.4, with
the pump's noise kept at code 10. `doc/plots/phase_noise_tt.png` shows each source's phase noise
at tt.

At ff the band 0 lock point sits low in the span (vreg 0.93 V). Band 1, in which the loop may
lock at ff instead, gave 1.23 ps at vctrl 1.109 V (`build/h-noise/ff5`, on the ring before its
last mux_in change), since its ring runs at a higher vreg with more stages.
