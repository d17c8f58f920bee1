# pfet_01v8_lvt has no model below L = 0.35 um

Failed: the first invl, nand2l and stg drew pfet_01v8_lvt at L = 0.15 um and 0.3 um; ngspice stopped
with "could not find a valid modelname" (plowvt_model) and no simulation ran.
Cause: the kit bins pfet_01v8_lvt from L = 0.35 um up (models_fet.spice, lmin = 3.5E-7); only the
NMOS lvt goes down to 0.15 um.
Fix: every lvt PMOS is at 0.35 um. A standard pfet_01v8 at 0.15 um was tried in its place: the
ring ran 17% faster at the top of vreg (tt, tap4: 426 against 366 MHz) but stopped near
vreg = 0.9 V, above the level shifters' floor, so the lvt PMOS stays.
