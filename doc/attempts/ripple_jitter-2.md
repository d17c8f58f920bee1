# ripple_jitter, attempt 2: a low-pass on the starve bias

## What was changed

A copy of ip/bias.spice with vbn taken from the beta multiplier's diode through 200 kOhm of
xhigh_po onto 1.8 pF of MIM, with a power-down switch on the filtered side
(doc/notes/ripple-starve-bias-path.md).

## What was run

| run | bench | corner | run folder |
|---|---|---|---|
| vbn and vreg rejection, bias as committed | scratch copy of reg printing vbn's rejection | tt | build/h-main/vbn/ra |
| the same with the filter | as above | tt | build/h-main/vbn/rb2 |
| ripple with the filter | ripple_full | tt | build/h-main/vbn/rip |
| first trim step, five variants | scratch copy of ripple's trim | tt | build/h-main/vbn/t0 to t5 |

## What it gave

vbn's rejection at 5 MHz rose from 43.5 to 67.9 dB and vreg's least from 54.5 to 57.5 dB. The
ripple bench with the filter gave no figure: its free-ring trim failed the first time step at
vctrl = 1.0 V. The committed bias passed the same trim step (503.1 MHz). Without the capacitor,
with a 3 kOhm resistor and without the switch, the filtered copies all failed the same way.
