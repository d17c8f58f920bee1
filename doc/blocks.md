# REDMUL blocks: ports, levels and the timing contract between them

This page fixes what each block may assume of its neighbours. Port order in every `.subckt` is the
order given here. Logic levels are CMOS rails of the domain named.

## Domains

| domain | supply | swing | blocks |
|---|---|---|---|
| vdd | 1.71–1.89 V | rail to rail | refbuf, divn, pd (flops, steering), cp, bias, obuf, ls outputs |
| vreg | about 0.8–1.4 V in use (the level shifters' floor + 50 mV to the regulator's top), from reg | 0 to vreg | mux_in, vcdl, mux_tap, inv, the pd's replica gates, ls inputs |

Signals crossing from vdd into vreg gates (en_fb, en_ref, band, refd) drive gates directly: a gate
input above its own supply only turns its NMOS harder on and its PMOS harder off. Signals crossing
from vreg into vdd always go through an `ls`, fed true and complement.

## Bias currents (from `bias`)

| node | meaning |
|---|---|
| vbn | gate of an NMOS diode `nfet_01v8` W = 2 µm, L = 1 µm carrying 10 µA at tt: mirror with L = 1 µm, W scaled |
| vbp | gate of a PMOS diode `pfet_01v8` W = 4 µm, L = 1 µm from vdd carrying 10 µA at tt: mirror with L = 1 µm, W scaled |
| ibias | 10 µA sourced by `bias` into `reg` (reg's own NMOS diode sets its sink) |
| vcas | gate bias of reg's cascode native device, RC-filtered inside reg |
| pre_lo, pre_v, pre_hi | preset voltages for vctrl, each from a replica of reg's follower on a current-fed ladder: inside the working span at every supply and temperature (pre_lo is closest to its bottom at ss, −40 °C, 1.71 V, where no drift can raise the bottom further), pre_lo falling and pre_hi nearly flat over temperature as the span's ends do; reg rejects at least 51 dB at 5 MHz from pre_lo to pre_hi |

## Ports

| block | ports |
|---|---|
| refbuf | vdd vss ref_in ref_clk refd |
| mux_in | vreg vss refd fb en_ref en_fb A |
| vcdl | vreg vss vbn A e1 tap1 tap3 tap5 tap9 |
| mux_tap | vreg vss tap1 tap3 tap5 tap9 band0 band1 T Tb |
| inv | vreg vss T fb |
| ls | vdd vreg vss in inb out |
| reg | vdd vss vctrl vcas ibias vreg |
| cp | vdd vss up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl |
| lpf | vctrl vss preset0 preset1 pre_lo pre_v pre_hi vdd (vdd feeds the select decode and the switches' n-wells) |
| bias | vdd vss en vbp vbn ibias vcas pre_lo pre_v pre_hi |
| divn | vdd vss osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win |
| pd | vdd vreg vss refd fb win en up dn slow_q lag_q far_q |
| obuf | vdd vss osc clk_out |

Band code: band1 band0 = 00 tap1, 01 tap3, 10 tap5, 11 tap9. N code nsel2..0 = 0..5 for N = 4, 5,
8, 10, 16, 20. Preset code preset1 preset0 = 00 released (the filter holds), 01 pre_lo, 10 pre_v,
11 pre_hi. icp = code × 5 µA. up and dn are active high; up raises vctrl, which raises vreg and
speeds the line.

## The ring and one reference cycle

A = fb·en_fb + refd·en_ref (NAND–NAND). A → vcdl (1, 3, 5 or 9 inverting stages) → tap → mux_tap
(one inverting tristate level) → T → inv → fb → A: an odd count of inversions, period 2D. T has
the polarity of A. e1 is the first stage's output (inverted A). osc = ls(T, Tb); e1v = ls(e1, ē1);
fbv = ls(fb, T).

divn, all in vdd, clocked by the ring itself:

1. A 5-bit ripple counter of TSPC toggle flops advances on each falling edge of e1v (each rising
   edge of A). `armed` holds it at its start value from the Nth edge through the injected edge, so
   the injected edge counts as the first. The terminal count is recognised from the bits that must
   be 1 at it (counting up from 4: 6, 7, 10, 12, 18, 22 for N = 4, 5, 8, 10, 16, 20); the first
   count that holds them is the terminal one, and from any power-up state the counter reaches 31,
   which holds every pattern, within 32 edges. N is taken from nsel by three latches open while
   `win` is high (N taken at terminal count only).
2. `win` is set on the rising edge of e1v (a falling edge of A) when `armed`: the Nth falling edge of
   A. From then A is parked low: en_fb = 0, en_ref = 0. The ring's fb still rises one D later: that
   is the compared edge.
3. en_ref is set only while `win` is high and refd is low (a latch), so only a rising reference edge
   ever enters the ring.
4. `win` is cleared when the injected edge has been seen (e1v low while en_ref is high) and fbv is
   high; en_fb = 1 and en_ref = 0 again, with both mux inputs high.

pd, in vdd behind matched replica paths: each of refd, fb and win passes its own instance of
`mux_in` (the used input enabled, the other held off), an `invl` for the complement and an `ls`,
so the compared edges are copies of A whatever mux_in becomes:

- an edge PFD: UP is set by the reference's copy, DN by fb's, both cleared through a one-gate reset
  delay (no dead zone), and held cleared while winp = win OR its replica-delayed copy is low (the
  window shuts one replica path after `win` does, so the delayed clocks still find it open);
- HLD: a flop samples `win` on each reference rising edge; `win` low sets Detect, which holds until
  the next falling edge of `win` (the following window has shut). While Detect is set, up = UP or
  DN and dn = 0;
- slow_q, lag_q, far_q are retimed on the reference edge for the logic: slow_q = Detect, lag_q = the
  last window's UP came first, far_q = that window's error exceeded about 100 ps;
- en low holds both detector flops cleared, so up = dn = 0.
