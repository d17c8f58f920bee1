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

**Fix.** `judged_periods` takes each output's latency at the first reference edge after the
window opened, where the ring has waited parked, so that the first output edge after it is the
injected one. The judged edges start at the output edge nearest the start's reference edge plus
that latency, and each cycle's Nth edge must lie within an eighth of a period of its reference
edge plus the same latency; an edge missed or added moves it by a whole period, and an injected
edge 0.5 ns early (`test_missed_injection_fails`) still fails. The check now holds osc as well as
clk_out. `tests/test_ripple.py` gains a run whose ring edge reaches the output 16 ps after the
reference edge's time (judged, with its periods known), and runs with an edge missing or added
(both fail).

**Result.** On the waveforms of that CI run's twelve ripple runs, the mended judge gives tt and
ff exactly as that run printed (4.655 and 5.028 ps at N = 20), and at ss 31.1 ps at N = 20 and
4.94 ps at N = 10 against the row's 12 ps: the row is not met at ss. There the added peak to peak
is 29.2 ps over the ring's own periods alone at clk_out, and 15.9 ps over every period at osc, so
about half of it arises after osc, in the output path on vdd; not traced further.
