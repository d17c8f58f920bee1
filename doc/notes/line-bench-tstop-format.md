# line bench: a run length written as "$&x"n ran for seconds

Failed: the bench stalled on its second point.
Cause: the adaptive run length was built as a number in ns followed by "n"; ngspice prints vectors
in exponent form (2.656e+01), so "2.656e+01n" was read as 26.56 s of transient.
Fix: the run length is computed in seconds and passed as it is.
