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
| refdly | vdd vss vbn ref_in refm |
| mux_in | vreg vss refd fb en_ref en_fb A (refd is refm in the top) |
| vcdl | vreg vss vbn A e1 tap1 tap3 tap5 tap9 band0 band1 |
| mux_tap | vreg vss tap1 tap3 tap5 tap9 band0 band1 T Tb |
| inv | vreg vss T fb |
| ls | vdd vreg vss in inb out |
| reg | vdd vss vctrl vcas ibias vreg |
| cp | vdd vss up dn icp0 icp1 icp2 icp3 icp4 vbp vbn vctrl |
| lpf | vctrl vss preset0 preset1 pre_lo pre_v pre_hi vdd (vdd feeds the select decode and the switches' n-wells) |
| bias | vdd vss en vbp vbn ibias vcas pre_lo pre_v pre_hi |
| divn | vdd vss osc e1v fbv refd nsel0 nsel1 nsel2 en_fb en_ref win |
| pd | vdd vreg vss refd fb win en up dn slow_q lag_q far_q (refd is refm in the top) |
| obuf | vdd vss osc clk_out |

Band code: band1 band0 = 00 tap1, 01 tap3, 10 tap5, 11 tap9. N code nsel2..0 = 0..5 for N = 4, 5,
8, 10, 16, 20. Preset code preset1 preset0 = 00 released (the filter holds), 01 pre_lo, 10 pre_v,
11 pre_hi. icp = code × 5 µA. up and dn are active high; up raises vctrl, which raises vreg and
speeds the line.

## The ring and one reference cycle

A = fb·(en_fb + A·en_ref) + refm·en_ref·rh (mux_in, two gates deep on either path; its output NAND,
nand2ls, has both inputs alike, so A rises alike from either). A → vcdl (1, 3,
5 or 9 inverting stages) → tap → mux_tap (one inverting tristate level) → T → inv → fb → A: an odd
count of inversions, period 2D. T has the polarity of A. e1 is the first stage's output (inverted
A). osc = ls(T, Tb); e1v = ls(e1, ē1); fbv = ls(fb, T). refm is ref_in through a dinvdf and a dinv2
in refdly, beside refbuf, on its quiet rail vrq: mux_in and pd take refm, divn takes refd. vrq
comes from a native follower whose gate is vdd low-passed at 270 kHz, so the reference edge does
not move with supply ripple (doc/notes/ripple-reference-quiet-rail.md). With a 100 MHz reference
(refpath bench, at both temperature and supply ends of tt, ss and ff) vrq sits at 1.34 to 1.69 V,
refm rises 313 ps after ref_in at tt (253 to 418 ps over the ends), 0.13 to 0.24 ns after refd, and
falls within 0.16 ns of refd, because dinvdf pulls up through a short channel.

The line stops behind the selected tap. vcdl decodes band0 and band1 (static, vdd levels into vreg
gates) and holds low the first stage after each tap that is not in use (s2 in band 00, s4 in 00 and
01, s6 in all but 11), so every stage behind the selected tap stands still and every idle mux input
behind it sits high. The idle tristates then hold their inner nodes at fixed levels or on T, which
is low through the park, and the injected edge meets the same mux whatever the park's length. Taps
ahead of the selected one (tap1 in every band but 00, tap3 in bands 10 and 11) keep switching with
the ring, in step with A. After a band change with the ring running, the ring runs at the new
band's period within 5 ns (line bench).

divn, in vdd, clocked by fb's falls (its e1v and osc ports are kept but not used):

1. A 5-bit ripple counter of TSPC toggle flops advances on each fall of fbv. The terminal count is
   recognised from the bits that must be 1 at it (counting up from 4: 6, 7, 10, 12, 18, 22 for N = 4,
   5, 8, 10, 16, 20), so the match is decoded during the (N−1)th period and has a whole period to
   settle. From any power-up state the counter reaches 31, which holds every pattern, within 32
   falls. N is taken from nsel by three latches open while `win` is high.
2. The park flop (`armed`, a TSPC flop on fb's fall, input the match) rises on the Nth fall:
   en_fb = !armed falls about 0.37 ns after fb (tt) and parks A low. It also holds the counter at 4
   until the next fall, so the injected edge counts as the first. `win` = armed.
3. en_ref is a latch set while parked and while refd has been low for four dinvd (refok rises 1.2
   to 2.1 ns after refd's fall). refm has fallen at least 1.1 ns before that, so it is low at the
   mux as well. The next edge reaches the mux, as refm, 0.13 to 0.24 ns after refd's: it enters
   whole, or the ring stays parked to the next reference edge. A refm still high when en_ref sets
   would let the rest of the reference's high phase in as an injected edge.
4. The injected edge's fall samples a count of 4, no match: armed falls, en_fb rises, and en_ref
   falls one gate later.

mux_in hands back on vreg, before divn does:

- once the injected edge has raised A while en_ref is set, fb's gate holds A high (the A·en_ref
  term), one gate after A;
- once A and fb are both high, the latch mux_hb drops rh and the reference's NAND lets go, one gate
  later still; rh stays low while A is high or fb low, until en_ref falls, so the reference (still
  high) cannot raise A again. A then falls with fb: the period after the injected edge is the
  ring's own. A state with A low and fb high clears the latch, so no power-up state locks out the
  reference.

| margin (loop bench, tt, 500 MHz) | from | to | aim |
|---|---|---|---|
| park | en_fb low (at vreg/2) | fb's compared rise | ≥ 150 ps |
| entry | en_ref high (at vreg/2) | refm's edge | ≥ 150 ps |
| hold | nf low in mux_in | fb's first fall after the injection | ≥ 150 ps |
| release | nr high in mux_in | the same fall | ≥ 150 ps |

pd, in vdd behind replica paths: refm and fb each pass a copy of mux_in's path (its first gate
with the enables held at vreg, the output NAND with the other input held high), an invl, an lsm
(sized for matching, its output rising with x's fall alone) and two inverters. rr and rf are what
the mux saw, delayed alike. The window is `win` itself: it opens at the park, a replica path ahead
of both compared copies and after the copy of fb's Nth rise, and shuts with the divider's
hand-back, after both.

- An edge PFD: UP is set by rr, DN by rf, both cleared through a one-gate reset (no dead zone), and
  held cleared while win or en is low.
- HLD: the window, two dinvd late (about 0.6 ns), is sampled two inverters after rr. A window shut
  there (slow, on a harmonic, or opened too late for UP to set) sets Detect, which holds until the
  window next shuts. While Detect is set, up = UP or DN and dn = 0.
- slow_q, lag_q and far_q are retimed on refm's own edge for the logic: slow_q = Detect, lag_q =
  the last window's UP came first, far_q = that window's error exceeded about 100 ps.
- en low holds both detector flops cleared, so up = dn = 0. up and dn each end in two inverters
  (dinv2, dinv4) into the pump's input, about 30 fF. A dummy NAND loads upq as the Detect steering
  loads dnq, so that up and dn rise alike.
- A 3.9 pF MIM decap on vreg sits beside the replica paths. The reference's gates switch only at
  the injected edge, and without it vreg sagged about 10 mV under that edge, which the line then
  carried about 30 ps slower than its own edges (doc/notes/loop-period-error-split.md).

## Output buffer

obuf drives clk_out into the line driver's input (the kit's clkbuf_16). A skew stage, whose
balance is set by a control voltage, drives its output inverter, and a small amplifier integrates
clk_out's average against vdd/2 from a matched divider onto that voltage, so the duty at clk_out
is corrected to 50% whatever the osc level shifter's mismatch leaves. The loop settles in 60 to
100 ns after the ring restarts. Every park of the ring drives its control voltage towards a rail,
and the review of this loop (doc/design_review.rst, OB1–OB9) lists what is still owed.
