# The same fit runs, three times a corner

**Seen.** CI's run of 1137dd9 did not finish within its 120 minutes, and the run of acb3e6e before
it needed 107 minutes for its sign-off alone. At each corner the model bench, the model_bw bench
and the loop bench each fitted the line from its own transistor ring runs: 64 ring runs a corner
for the model bench and again for model_bw (model_bw alone: 14.8 CPU-min at tt, `signoff sim`
on an idle machine), and the lock band's 16 for the loop bench, besides the pump, preset and
window runs that two of them make. The decks are the same, and ngspice gives the same output for
the same deck, so two of every three runs were waste. The model bench's tail was serial too: its
jitter budget (about 5 minutes of one thread at tt) and its relock sweep ran after the false-lock
sweep, and the relock sweep started its longest chain, the cold start of 1,125 cycles, last.

**Fix.** `model/runstore.py` keys a fit run by everything it reads (its deck with each input file
under the project or run folders counted by its content, not by its path; comment lines left out;
ngspice's start-up files; the ngspice binary) and keeps the first finished run's log and outputs
under `build/run_store`. A later run of the same key, in any bench, waits for the first and copies
them, and its log says from which folder. A failed run keeps nothing. The fit's ring, window,
pump, preset and behavioural-ring decks go through it; the runs that a bench alone makes (the
transistor and settling runs, the sweeps) do not. The model bench runs its jitter budget and its
relock sweep beside the false-lock sweep, the relock sweep starts the cold start first, and the
model bench lowers its priority only after its fit, whose runs the loop bench may be waiting for.

**Check.** `tests/test_runstore.py`: the same deck in two folders has one key; an input's content
and the deck's values change it and a comment does not; the second run copies the first, a failed
run keeps nothing, and a missing input or an output outside the run folders fails.

**Result.** Alone at tt (`signoff sim`, the three benches side by side): the loop bench took 29
CPU-min and 14 min of wall time against 52 and 33, the model bench 38 and 12.6 against 77 and
21.6, model_bw 4.3 and 3.7 against 14.8 and 4.9, with every figure the same. CI's run of 285a90f
took 59 min 50 s in all, and CI's run of fc2b334, with the ripple bench back in CI, 64 min 28 s.
