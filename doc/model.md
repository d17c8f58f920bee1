# Behavioural model

The behavioural model is the MDLL loop in ngspice with the ring and the pump in Verilog-A and the
divider and detector in XSPICE logic. Its parameters are not set by hand. Every bench that uses it
first simulates the transistor blocks at its own corner and fits the model to them, so a change in
a block reaches the model at the next run. The loop, model and model_bw benches make many of the
same fit runs at a corner; a fit run whose deck and inputs equal a finished one is copied from
the run store (`model/runstore.py`, `build/run_store`), keyed by the deck and the content of every
file that it reads, and the bench's log names the folder of the run it copied
(doc/notes/ci-fit-runs-repeated.md).

## What is fitted

| Part | File | Fitted from (transistor runs in the same bench) |
|---|---|---|
| Ring: D(vctrl) per band | `model/ring.va` | the IP without divider, filter, pump and buffer, free-running at vctrl from vdd down in 0.1 V steps to the level shifters' floor, which is then narrowed to 25 mV |
| Window path delays | `model/divider.cir`, `model/detector.cir` | the whole IP with vctrl held, N = 10 from 50 MHz, the ring 20% fast: fb to A, refd to A, fb's Nth fall to the park, the window, en_ref's set and guard, both hand-back edges, UP and DN from their edges, the detector's reset |
| Park memory and transit share | `model/ring.va` | the whole IP with vctrl held a little fast of the ring's 500 MHz point and the pump off, N = 10 from 50 MHz, the reference edges moved one at a time from −170 to +400 ps: the injected edge's extra delay and the next periods' against the time the ring stayed parked, as a six-point table, and rise_frac, fb's high share of a period (`fit.fit_park`, run by the loop bench only) |
| Pump and capacitor | `model/pump.va` | bias, regulator, pump and filter with vctrl held: 1 ns pulse trains at code 31 over vctrl, the leakage, pre_v, and the capacitance on vctrl from an ac run |

The line is fitted over every vctrl the loop can reach. A point counts as live when fb runs and
each level shifter's output (fbv, osc, e1v) follows every one of its periods. Below the
shifters' floor no fb edge reaches the divider, so the transistor loop sees no window and returns
to PRESET, and the model's ring stops there (`vdead_b`, halfway between the last live point and
the first where edges were lost). Note that the ring run loads the shifters with their wires only,
without the divider's inputs.

ln D is a polynomial in vctrl over the fitted span and its tangent outside it. The behavioural ring
is then run free at every fitted point and its polynomial corrected twice, so that its own period
meets the transistors' (within 0.2% in band 0 and 0.8% in bands 2 and 3 in the runs so far). Other
codes of the pump are code 31's current scaled by code / 31. Each of the pump's currents is its
value at pre_v times a cubic in vctrl fitted over the pump's whole span, and beyond the span's
ends it fades out. The pump's current follows each input through a 5 ps lag, and the pump holds
the time step to 2 ps while a lag moves and to 10 ps while an input is high, so that each
pulse delivers its own area whatever steps cross its edges.

## How the ring model works

The path from mux_in's input to fb is two timers and a latch. One timer runs while mux_in's logic
is high and the other while it is low, each at the rate 0.5 / D, and the latch that drives fb
flips as a timer crosses half swing. A timer once started runs on until the latch has followed it,
as an edge already in the line reaches fb. The reference reaches mux_in through a digital delay of
its own path's extra delay. mux_in's hold latch is modelled too: once the injected edge and fb are
both high, fb holds A and the reference is let go, so A falls with fb and the period after the
injected edge is the ring's own. The timers bound the time step so that each crossing is resolved, and
the ramps between take long steps. The latch flips in 5 ps, and the states sit on 10 fF so that
the charge test does not cut the straight ramps into short steps. At a 100 ps maximum step a
free-running ring keeps its period within 0.2% of a 5 ps run, and a loop run at N = 10 takes about
48 steps an edge.

## Using it

In a signoff command bench (every leaf cell in the bench's `cell`):

    import fit, mdll
    f = fit.fit_all(work)
    params = fit.model_params(f)
    r = mdll.run(folder, params, n=10, fref=50e6, band=0, icp=6, vctrl0=1.0, cycles=100)

`r["cycles"]` holds each reference cycle's count of output periods and its error (replaced period
less the mean of the others), `r["refs"]` the reference periods each cycle spans, and `r["cpu_s"]`
the run's CPU time. `fit.step_errors` runs a reference phase step from the model's own lock point.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `model_bw` | line and pump fits; the logic's icp table at every lock point of the eleven range-edge modes, in every band that holds the target; late and early 20 ps reference phase steps of the sampled loop at each point | bandwidth_ratio_max, bandwidth_ratio_formula_max, g_min, g_max, modes_unreached |
| `model` | the whole fit; the loop gain as above; late and early 200 ps reference phase steps of the behavioural model at each lock point the logic reaches; the false-lock sweep started in TRACK from vctrl itself (every range-edge mode, six voltages over 0 to vdd and N·T = 2.00 and 3.00 Tref, 100 cycles a run, 160 for a dead ring) and one restart from pre_v for each mode; the jitter budget of `model/noise.py` with the loop gain, capacitance and pump code of the 500 MHz lock point | bandwidth_ratio_max, bandwidth_ratio_formula_max, bandwidth_ratio_sampled_max, g_min, g_max, modes_unreached, lock_runs, false_locks, start_error_max_pct, dead_ring_starts, harmonic_starts_dead, preset_returns, mode_period_error_max_ps, cpu_s_per_cycle, jitter_rms_ps, fit_cpu_s, sweep_cpu_s, bench_cpu_s |

## Bandwidth

The loop's bandwidth is taken from simulated reference phase steps at each lock point. A step
lengthens one reference period, so that cycle's error takes the whole step, and the loop then
moves the ring's cycle length after it. The errors from that cycle on give the impulse response
of the transfer H from the reference's period to the ring's cycle (h[0] = 1 − e[0]/step,
h[k] = −e[k]/step), and `bandwidth_ratio_max` is the widest −3 dB frequency of |H|/|H(0)| over
the lock points, as a share of fref. A loop that corrects late or overshoots shows it there.

The pump's up and dn currents differ by up to 30%, so a late step is corrected by dn first and
by up after it, and an early one the other way round. Each point therefore takes one late and one
early step of the same size from the same start, and uses half their difference. That is the
loop at its mean gain, as noise about lock sees it, and it cancels any drift the two runs share:
the behavioural model's static error still creeps by about 1 ps a cycle 40 cycles after a start
at the lock point, which a single step would read as an unsettled response. The model bench steps
the behavioural model by ±200 ps after 45 cycles (its start vctrl set on the model's own ring)
and reads 30 cycles. Where the lock leaves less than the step between the park and the reference
edge, an early edge comes before en_ref is set and passes the ring (at ss, N = 5 from 100 MHz in
band 0, at 200 ps); both steps are then halved, down to 50 ps; model_bw steps the sampled loop of the fitted line and pump by ±20 ps, with
up and dn at their own fitted currents. Each bench prints the first-order value of the same
points, 0.115·fref at g = 0.5 from H = g / (z − 1 + g), as `bandwidth_ratio_formula_max`, and
the model bench prints the sampled loop's as `bandwidth_ratio_sampled_max`.

## Replaced-period error over the mode table

`mode_period_error_max_ps` is the worst |replaced period − mean of the others| over the last ten
cycles of every locked sweep run, taken over the eleven range-edge modes in every band the logic
locks in. It is a model estimate for the
datasheet and has no row: the period error row is the transistor run's at 500 MHz.

`make sweeps` runs the whole grid (also 2.03 and 3.03 Tref, 25 and 75% duty) at every corner and
keeps each corner's log under `doc/sweeps/`.

## How the sweep judges a run

The sweep's runs hold no logic, so the bench reads the detector's `win`, `slow_q` and `far_q` on
each reference edge and steps the logic's TRACK and LOCKED through them as `rtl/redmul_ctrl.sv`
does. TRACK starts on the fourth reference edge, once the window's synchronisers are full. The
logic leaves TRACK for PRESET when the window has not changed for two reference cycles (a dead
ring, or one so slow that a window spans several reference edges) or when no lock has been
declared after 64 cycles. It leaves LOCKED on two `slow_q` in eight cycles, four running `far_q`
or a dead ring.

A run counts as locked when the logic declares lock, holds it to the end, and the last ten cycles
each hold N periods in one reference period with their errors within 40 ps of each other.

The six voltages run from 0 V to vdd, so the lowest lie below the level shifters' floor. A start
more than 30 mV below its band's floor is a dead ring: the logic sees no window change on two
reference edges and goes to PRESET, and the run carries on for 160 cycles in all with the pump off
and vctrl preset to pre_v for the 52 cycles of PRESET, SEARCH, BRACKET and PRESET, then TRACK again
from pre_v in the same band. It must end locked.

A harmonic start (N·T = 2.00 or 3.00 Tref) is made in the mode's own band where its live span holds
that period, and otherwise in the next slower band that holds it above the floor. Its vctrl is
set on the behavioural ring itself, by two short free-running runs, and every live start prints
the N·T/Tref that its ring ran before the loop first moved vctrl.
`start_error_max_pct` is the worst |reached / named − 1| over the harmonic starts, with row
false_lock_starts at 2%. A harmonic that no band runs above its floor cannot arise in the
transistors either; it is made as a dead-ring start just below the floor of the mode's band,
left out of the start error and counted in `harmonic_starts_dead`.

A live start that the logic sends to PRESET ends as its mode's restart does. The restart is a run
from pre_v in the band the logic would lock in, since the logic searches the band again and
re-enters TRACK from pre_v. The search itself is not simulated here, so the restart assumes that it finds the band that the sweep
uses, which holds the target nearest pre_v. A restart that goes back to PRESET again counts as no
lock. `preset_returns` counts the starts sent to PRESET.

The relock sweep and the cold start close the RTL around the model through d_cosim
(`tb/model_relock.py`, called by this bench after the jitter budget); `doc/logic.rst` gives their
changes and results.
