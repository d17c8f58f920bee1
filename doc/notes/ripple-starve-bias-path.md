# Ripple at N = 20: the starve bias suspected, and cleared

What failed: the ripple bench at tt (`signoff sim signoff/redmul.toml ripple_full --corner tt`,
schematic, run folder build/h-main/rip_tt) gave 18.5 ps peak to peak at clk_out with 20 mV at
5 MHz on vdd at N = 20 (17.9 ps at osc), against 12 ps. At N = 10 it gave 9.0 ps. Over the ring's
own periods the ripple adds only 2.05 ps, so the figure is the replaced period, which carries the
phase that 19 ring periods gather over a fifth of the ripple period.

Suspected cause (from small-signal runs, not isolated by a ripple run): vbn, the starve gate that the line
and the pump share, rejects vdd by 43.5 dB at 5 MHz, against 54 to 62 dB at vreg across band 0.
A scratch copy of the reg bench that also prints vbn's rejection gave these figures at tt
(build/h-main/vbn/ra). vbn sits on the beta multiplier's NMOS diode, about 15 kOhm, behind the
PMOS mirror's output resistance to vdd. Its 0.46 pF places the pole near 23 MHz, too high to
help at 5 MHz. At 134 uV on vbn the starve current moves by about 0.1%, and each half period by
about 1 ps.

Fix tried: a low-pass between the multiplier's diode and the vbn port (200 kOhm xhigh_po, 1.8 pF
MIM, a power-down switch on the filtered side). vbn's rejection rose to 67.9 dB and vreg's least
rejection over the presets and the lock point from 54.5 to 57.5 dB (build/h-main/vbn/rb2). With
it the ripple bench's free-ring trim failed its first time step ("Timestep too small; initial
timepoint") at vctrl = 1.0 V. The run failed in the same way with the capacitor left out, with a
3 kOhm resistor, and without the switch. That failure was a false operating point in obuf, not
the filter (doc/notes/ripple-xhigh-po-false-solution.md).

Outcome: with the operating point held, the bench ran with the filter in high_po and gave 17.7 ps
at N = 20 and 8.9 ps at N = 10. Ripple on bias and regulator alone adds 2.4 ps at N = 20, and the
reference path on vdd 15.5 ps (doc/notes/ripple-reference-path.md), so vbn was not the main path.
The filter is not in ip/bias.spice.
