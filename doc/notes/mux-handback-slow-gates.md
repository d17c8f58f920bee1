# mux_in: the first hand-back latch let the reference go after fb's fall

Failed: mux_in alone (fb high, parked, en_ref set, the reference rising; vreg 0.97 V, tt, the
line's first two stages as A's load). The first hand-back was a latch behind A (three small lvt
gates in series) feeding fb's enable through a NAND and the reference's through a NAND and an
inverter: A to the latch 334 ps, to fb's enable 593 ps, to the reference let go 1031 ps. fb falls
about 0.75 ns after the injected edge at 500 MHz, so the reference still held A high when fb fell.
Cause: every gate on vreg drove a full lvt gate load (0.35 um PMOS) and the path was four to five
gates long.
Fix: en_fb and en_ref enter the first gates themselves, and fb's gate holds A in the same gate
(fb·(en_fb + A·en_ref)); the latch (mux_hb) drives the reference's NAND3 directly. Now A to fb's
hold 291 ps and to the reference let go 551-588 ps in the same test.
