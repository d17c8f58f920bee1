# wrdata's default digits repeated time stamps

- Failed: the loop model's vectors written with `wrdata` were refused by `measure.read_wrdata`
  ("time is not strictly increasing at index 244804", 4.814455e-07 twice) in the slow3 run.
- Cause: wrdata prints 9 significant digits by default, 10 fs at 0.5 us; next to the XSPICE
  bridges' breakpoints ngspice takes steps far below a femtosecond, which print as one time.
- Fix: `set numdgt=17` before `wrdata` in model/loop.cir (a double's full precision); the runs'
  files are read without a repeated time. Any deck written with wrdata and tiny steps needs it.
