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
| offset at A | pdcp | tt, ss, ff | up to 10 each | build/h-pdcp/r8/pdcp_{tt,ss,ff}10 |
| stage timing | scratch copy of pdcp timing each stage | tt | nominal and 3 | build/h-pdcp/r5/sk3e_tt0, sk3e_tt3 |
| detector functions | pd | tt, ss, ff | nominal | build/h-pdcp/r8/pd_{tt,ss,ff} |
| loop | window | tt | four starts | build/h-pdcp/r8/window_tt |

## What it gave

Nominal offsets at A of -2.4 ps at tt, about -20 ps at ss and -4.7 ps at ff, dead zone 0.5 ps or
less, gain 48 uA at tt and ff (pdcp bench, schematic). The window bench's rows read as on the CI run
of the old detector: no count errors, no wrong-sign compares, 4 slow and 8 fast compares seen. In
the stage-timing runs the two lsm stages stayed within 6 ps of each other in every sample.

The mismatch samples still spread far beyond 15 ps, and the pump now carries most of it: at zero
error the detector's pulses come out within a few picoseconds of each other, while equal pulses
into the pump leave up to 2.8 fC (doc/notes/cp_sample_offset.md). At ss the pump's own nominal
part is about -20 ps (0.88 fC of net UP from equal 184 ps pulses, pump alone). The pd bench, whose
vreg is a 0.9 V source with fb at 500 MHz, reads the detector's own offset at -26.5 ps at tt and
-106 ps at ss against +2.2 and -60.5 ps before (doc/notes/pd-lsm-averaged-edge-mismatch.md).
