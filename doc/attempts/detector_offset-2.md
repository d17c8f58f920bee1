# detector_offset, attempt 2: averaged lsm with a skewed first squaring inverter

## What was changed

The lsm kept its averaged output, and the first inverter behind each lsm (XBR1, XBF1) became a
skewed one (NMOS 2/0.15, PMOS 0.5/0.15), so that it switches on the fast first part of the lsm's
edge rather than on the shelf near 1.15 V. The dummy NAND on upq of attempt 1 stayed.

## What was run

| run | bench | corner | samples | run folder |
|---|---|---|---|---|
| stage timing | scratch copy of pdcp timing each stage | tt | nominal and 3 | build/h-pdcp/r5/sk3d_tt0, sk3d_tt3 |

## What it gave

The squaring inverter's own delay fell from 103 ps to 28-31 ps, but the lsm stage itself, timed to
mid-rail on its output, still moved with mismatch (233.6 against 204.4 ps between the two paths in
one sample). The replica paths' skew less the mux copies' read -34.4, -17.8 and -1.4 ps in three
samples against +5.0 ps nominal: no better than the averaged lsm. Not kept, and not run further.
