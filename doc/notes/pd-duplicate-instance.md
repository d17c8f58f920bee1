# pd: two instances of one name left fb's replica undriven

Failed: pd bench, tt: tfa0, tckf and tfa found nothing (fb's copy never rose); the first whole-loop
run with that pd read every compare as UP and vctrl ran from 0.979 V to 1.10 V in 8 cycles.
Cause: the new replica gate XFN (fb's first gate) had the name of the far flag's NOR, XFN, which
ngspice took as one instance.
Fix: the replica gates are XRA*, XFA* and XWA*; divn, pd and mux_in were checked for repeated instance
names.
