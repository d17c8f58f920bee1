# cp: equal pulses leave up to 2.8 fC in mismatch samples

What failed: with the detector's replica paths fixed (pd-lsm-averaged-edge-mismatch.md), the
pump became the largest part of the pdcp offset's spread. A scratch bench of the pump alone (bias,
regulator and filter as in the pdcp bench, vctrl held at 1.02 V through 10 Ohm, code 9, each pin
driven through dinv, dinv2 and dinv4 from a 200 Ohm source, tt, schematic) gave these figures.
The widths are the area under the pin voltage, the currents are the mean over the middle of a
2 ns pulse, and the residual is the charge of equal pulses less what those currents and widths
give.

| run | up / dn pin width | up / dn current | equal pulses | residual | as error at A |
|---|---|---|---|---|---|
| nominal | 178.2 / 178.3 ps | 42.6 / 42.5 uA | +0.11 fC | +0.10 fC | -3 ps |
| sample 1 | 175.0 / 179.1 ps | 43.0 / 43.8 uA | -0.08 fC | +0.24 fC | +2 ps |
| sample 2 | 180.9 / 178.5 ps | 35.9 / 38.3 uA | -0.20 fC | +0.13 fC | +6 ps |
| sample 3 | 176.9 / 180.4 ps | 49.7 / 45.9 uA | +1.89 fC | +1.38 fC | -40 ps |
| sample 4 | 183.3 / 177.0 ps | 36.3 / 35.9 uA | +1.09 fC | +0.80 fC | -30 ps |
| sample 5 | 177.9 / 181.0 ps | 43.1 / 42.2 uA | +0.53 fC | +0.52 fC | -12 ps |
| sample 6 | 177.3 / 172.9 ps | 50.7 / 47.3 uA | +2.76 fC | +1.94 fC | -56 ps |

Cause, in part: the sources and sinks differ by up to 8% in DC (the replica balances its own pair,
not the main pair against it), and a residual of up to 1.9 fC comes from the edges. The residual
is largest in the samples with the most current. It is not in the switch lines: every driver node
crosses mid-rail within 4 ps of the nominal run in all six samples, and the same runs with every
driver but the input inverters twice as wide moved the equal-pulse charges by less than 0.2 fC.
lvt NMOS steering switches (DN pair and its replica) gave -0.67 to +2.09 fC in the same six
samples, no better. The idle amplifier's offset (vx against vctrl, -10 to +12 mV before the
pulses) does not track the residual in this bench.

Fix: not done. The next runs are the pump's sp and sn nodes through a pulse in samples 3 and 6
against the nominal run, to find where the extra charge enters, and a replica whose switches and
sink fingers match the main pair's at one eighth in area as well as in current.
