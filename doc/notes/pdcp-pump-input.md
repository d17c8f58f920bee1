# pdcp: what the pump's input needs from the detector

The pump's up and dn pins each drive one inverter of N 2 um and P 4 um (L 0.15), about 12 fF with
the wire from the detector. Behind it the pump passes a pulse into charge only if the pulse reaches
vdd at the pin and lasts long enough for its switch lines to complete their swing.

| corner | shortest pulse that moves charge | pulse that gives its full charge |
|---|---|---|
| tt | below 40 ps | about 110 ps |
| ss | 65-110 ps | about 110 ps |
| ff | below 65 ps | about 110 ps |

These come from a scratch bench of the pump alone (pump, bias block, 6 pF on vctrl held at the
corner's lock point, code 9), with each pin driven through the detector's own dinv, dinv2 and dinv4
cells; the width is the area under the pin voltage over vdd. Rise and fall at the pin were
30-40 ps there.

What the detector must deliver, then, is a minimum up and dn pulse of at least 110 ps at the slow
corner at the pin, with edges of 50 ps or less into 12 fF. Below that the pump's gain falls, and a
dead zone opens once the minimum pulse is shorter than about 65 ps at ss.

The detector_offset row also carries the mismatch of the paths in front of the flops: the replica
mux copies and level shifters of the detector, and the bench's own copies of the ring's mux that
define the error at A. Their share is read from the bench's mismatch samples; the pump's own
corner offset is in cp_corner_offset.md.

The detector's own offset is the larger share of the nominal figures. At zero error at A its up
pulse is 7-10 ps wider than its dn pulse (pdcp runs at tt and ss, pin widths from the area under
the pin voltage), and the nominal crossings (-12.0, -31.2, -11.5 ps at tt, ss, ff) less the pump's
own part (about +3, -18, +9 ps, cp_corner_offset.md) leave -13 to -20 ps at every corner.

Beyond +30 to +45 ps of error at A (reference first) the net charge stepped up by 2-5 fC in every
pdcp run, with the pump's up and dn swapped as well. It was the bench's last window, whose charge
span ended with the circuit still while every other window's ended with fb toggling
(pdcp-charge-span.md).
