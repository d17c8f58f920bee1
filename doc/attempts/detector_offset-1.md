# detector_offset, attempt 1: lsm driven from x alone, dummy steering load

## What was changed

The detector's matched level shifter (lsm) drove its output from x alone, with y's inverter kept
only as a load, and a dummy NAND (XSY) loaded upq as the Detect steering loads dnq. The bench was
the pdcp bench after its charge span was fixed (doc/notes/pdcp-charge-span.md).

## What was run

| run | bench | corner | samples | run folder |
|---|---|---|---|---|
| offset at A | pdcp | tt, ss, ff | nominal | build/h-pdcp/r6/pdcp_{tt,ss,ff} |
| stage timing | scratch copy of pdcp timing each stage | tt | nominal and 4 | build/h-pdcp/r5/sk3c_tt0, sk3c_tt4 |
| detector functions | pd | tt, ss, ff | nominal | build/h-pdcp/r6/pd_{tt,ss,ff} |
| loop | window | tt | stopped after the first start | build/h-pdcp/r6/window_tt |

## What it gave

The nominal offset at A moved to -6.7 ps at tt, -20.0 ps at ss and -5.4 ps at ff, from -12.6 ps at
tt on the same bench. In the stage-timing runs the replica paths' skew less the mux copies' was
+4.4, -4.2, +17.3 and +21.4 ps in four samples against +5.7 ps nominal, where the old lsm gave about
-45 or +45 ps. But the pd bench at ss (vreg 0.9 V, fb at 500 MHz) saw no fb clock at all: out's
fall waited for x's slow rise and fb's copy never fell in time. The change was not kept, and the
window run was stopped.
