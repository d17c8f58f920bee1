# Model runs: the compiled models followed the host's CPU

What failed: the project's CI failed `signoff/redmul.toml` on commit 7fd37c2, while `.ci/run` on
a fresh clone of the same commit here ended SIGNOFF OPEN with every failed row pending. The part
of that CI's output on record begins after the spec rows, so which row failed there is not known.

A cause found: OpenVAF compiles a Verilog-A model for the CPU it runs on unless given
`--target_cpu` (`openvaf --help`: "By default 'native' is used"), so the ring, pump, filter and
line models of the model, model_bw, loop and logic benches were built for each host's own
instruction set. The same model step deck (tt, N = 10, 25 MHz, band 1, from the CI run of 7fd37c2
here) run once with the models built for this host and once with them built for generic x86-64
took 129,064 and 129,012 time points, and vctrl differed by up to 0.62 mV between the two. The
relock, false-lock and settling figures are counts and maxima over many such runs, so models
built on another CPU can move them. Whether this moved the failed row is not shown.

Fix: the Makefile builds every model with `--target_cpu generic`, so each host runs the same model
code whatever its CPU.
