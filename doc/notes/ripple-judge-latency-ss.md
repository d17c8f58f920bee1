# Ripple judge at ss: clk_out's edges held against the reference at the input

**Seen.** In CI's run of fc2b334 the ripple bench gave no figure at ss: its judge stopped the
N = 10 run with ripple at "cycle 2: clk_out's edge 20 is not the first after the reference edge at
1.0200e-07 s" (tt and ff gave 4.66 and 5.03 ps).

**Read from that run's waveforms** (build/signoff/redmul/spec/ripple/ss/n10_r0/mdll.txt and
n10_r1/mdll.txt of that run, read with measure.read_wrdata): with vctrl held at the free ring's
500 MHz point (1.1142 V), the ring in MDLL mode runs its own periods at 1,961-1,987 ps, and each of
the ten judged reference cycles ends with a replaced period of 2,226-2,249 ps, so every cycle holds
ten periods with the replaced one last, with and without ripple. The injected edge reaches clk_out
2.23-2.24 ns after its reference edge. The ring's tenth edge of each cycle reaches clk_out close
to the next reference edge's time at the input: from 8 ps before it (cycle 1) to 27 ps after it
without ripple, and from 20 ps before to 39 ps after with ripple. `judged_periods` asks that edge
k·N come no later than reference edge k, which ignores the latency from the reference to clk_out;
so cycle 2 stops the bench although no edge is missing.

**Cause.** A bookkeeping fault of the judge, not of the circuit: it compares clk_out's edges with
reference edge times at the input. The periods it would judge (N·cycles from the first clk_out
edge after the start) are the right ones in this run.

**Not mended yet.** A check against the first cycle's own latency (edge k·N within part of a
period of the first judged edge plus k reference periods) passes this run but is looser than
the present one on the test case `test_missed_injection_fails` (an injected edge 0.5 ns early),
so the rule needs its own test cases before it replaces the present one.
