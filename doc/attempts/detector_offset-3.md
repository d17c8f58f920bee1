# detector_offset, attempt 3: lsm rising from x, falling from y through an inb-gated NMOS

## What was changed

The lsm's output rises with x's fall alone and falls with y's early fall through MNC in series
with MNI (lvt, gate inb), so neither edge waits for the cross-coupled pair and no pull-up from y
fights the rising edge. The dummy NAND on upq of attempt 1 stayed. This is the detector as
committed.

## What was run

| run | bench | corner | samples | run folder |
|---|---|---|---|---|
| offset at A | pdcp | tt, ss, ff | nominal | build/h-pdcp/r8/pdcp_{tt,ss,ff} |
| offset at A | pdcp | tt, ss, ff | 10, 6 and 2 | build/h-pdcp/r8/pdcp_{tt,ss,ff}10 |
| stage timing | scratch copy of pdcp timing each stage | tt | nominal and 3 | build/h-pdcp/r5/sk3e_tt0, sk3e_tt3 |
| detector functions | pd | tt, ss, ff | nominal | build/h-pdcp/r8/pd_{tt,ss,ff} |
| loop | window | tt | four starts | build/h-pdcp/r8/window_tt |

## What it gave

Nominal offsets at A of -2.1 ps at tt, about -20 ps at ss and -4.7 ps at ff, dead zone 0.5 ps or
less, gain 48 uA at tt and ff (pdcp bench, schematic). The window bench's rows read as on the CI run
of the old detector: no count errors, no wrong-sign compares, 4 slow and 8 fast compares seen. In
the stage-timing runs the two lsm stages stayed within 6 ps of each other in every sample.

The mismatch samples still spread far beyond 15 ps: -44.0 to +41.2 ps at tt (10 samples, 7
outside), -51.5 to +26.2 ps at ss (6 samples) and -19.4 and +23.3 ps at ff (2 samples), each
with a figure. Split at the pump's pins, the detector's part spans -15.2 to +19.9 ps and the
pump's -57.1 to +29.5 ps, so the pump now carries most of it: equal pulses into the pump alone
leave up to 2.8 fC (doc/notes/cp_sample_offset.md). At ss the pump's own nominal
part is about -20 ps (0.88 fC of net UP from equal 184 ps pulses, pump alone). The pd bench, whose
vreg is a 0.9 V source with fb at 500 MHz, reads the detector's own offset at -26.5 ps at tt and
-106 ps at ss against +2.2 and -60.5 ps before (doc/notes/pd-lsm-averaged-edge-mismatch.md).
