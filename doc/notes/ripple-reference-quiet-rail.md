# Ripple: the reference delay on a quiet rail needs a quiet input too

What failed: the reference delay (a dinvd and a dinv2 from refd to refm) sat on vdd, and its
rising edge moved by 10.0 ps peak to peak at tt and 14.4 ps at ss with 20 mV of 5 MHz ripple on
vdd (scratch deck of refbuf, the delay and the mux's and detector's input gates, vreg held at
1.07 V, build/h-ref/q/r3). That is most of the 15.5 ps that the reference path added at N = 20.

A first fix moved the two cells onto a native follower whose gate is vdd low-passed at 270 kHz.
Its rail rejected the ripple by 22 dB, yet the edge still moved 14.4 ps at tt (build/h-ref/q/r2).
Cause: the cells still took refd, which swings from vss to vdd. The dinvd's NMOS pulls refmb down
with its gate at vdd, so the long-channel cell's current, and the refm edge with it, still follows
vdd. A cell on a quiet rail is only quiet when its input is quiet as well.

Fix: the delay takes ref_in itself, beside refbuf, so nothing on the way from the pad to refm is
on vdd. Its rail vrq comes from a native follower (nfet_03v3_nvt 0.42/0.8) with its gate on
400 kOhm of high_po and 1.5 pF of MIM from vdd, a sink of under 1 uA from vbn and 0.5 pF on vrq.
The follower runs in weak inversion, where it rejects its own drain best. Its gate filter alone
would give 26 dB, and the drain conductance sets what is left. In the scratch deck (the same loads,
20 mV at 5 MHz, build/h-ref/q/r5, variant 1):

| corner | vrq (V) | rejection at vrq (dB) | ref_in to refm (ps) | refm edge, p-p (ps) | on vdd before (ps) |
|---|---|---|---|---|---|
| tt | 1.34 | 23.7 | 324 | 0.96 | 383, 10.0 p-p |
| ss | 1.23 | 24.6 | 424 | 1.02 | 513, 14.4 p-p |
| ff | 1.45 | 22.5 | 250 | 0.71 | 327, 7.6 p-p |

The delay from refd to refm falls by about 60 to 90 ps, because refbuf no longer sits in its path.
That only widens the time by which en_ref must be set before refd rises (at ss it was 70 ps), and
the loop bench's margins are taken against refm, which the loop locks. vrq stays above vreg at the
500 MHz lock points (1.07 V at tt, 1.21 V at ss), so refm turns the mux's and the detector's PMOS
fully off. A rail taken from a regular or lvt follower sat near 0.9 and 1.0 V, where the delay passed
no edge, and a native follower with its gate at vdd itself ran in triode 55 mV below vdd.
