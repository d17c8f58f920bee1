# Reference delay: refm did not fall in time when cold or at low supply

What failed: with a 100 MHz reference at ss, −40 °C, 1.71 V, refm swung only between 0.86 and
1.22 V and never fell through half its rail, so the ring never saw a reference edge. At tt,
−40 °C, 1.71 V it fell 2.8 ns after divn's entry guard had ended, late enough for en_ref to pass
the rest of the reference's high phase into the ring (refpath bench on the tree of f27e229).

Cause: vrq sat one follower drop below vdd (1.11 to 1.35 V under the cells' load), and the first
delay cell (dinvd, L = 0.8 µm) pulled refmb up from vrq with no more than vrq of gate drive. Its
PMOS was barely on when cold, so refm's fall, which follows refmb's rise, took nanoseconds.

Fix: the first cell is dinvdf, whose PMOS is 1.0/0.15 and whose NMOS stays 0.5/0.8, so only refm's
rise is delayed. The follower is 4.2/0.8 in place of 0.42/0.8, so the cells' few µA pass in weak
inversion and vrq sits 0.2 to 0.3 V higher (1.34 to 1.69 V). refm now falls within 0.16 ns of refd
and at least 1,132 ps before the guard ends at both temperature and supply ends of tt, ss and ff.
With 20 mV at 5 MHz on vdd its rising edge moved 0.5 to 0.7 ps peak to peak (scratch runs of the
refpath deck at tt and ss from 25 to 100 MHz and at ff at 25 and 50 MHz), against 0.8 to 2.1 ps
before. A 3.3 V native
follower of L = 0.5 µm raised vrq as well, but at light load it sat within 0.1 V of vdd and its
rejection at 5 MHz fell to 8 to 22 dB.

The ripple bench at ss, which runs the reference at 50 and 25 MHz, then gave 10.25 ps at N = 20
against 31.1 ps before (CI run of 3ad2cdb). How the old path added the difference was not traced.
