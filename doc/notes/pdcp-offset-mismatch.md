# pdcp: the detector's offset with mismatch is far outside 15 ps

What failed: the pdcp bench (the detector as it stood in the repository, the pump with the 2/4
input, vctrl held at the lock point, code 9, schematic) gave these errors at A at zero net charge,
from `signoff sim signoff/redmul.toml pdcp` with `--samples 0` for the nominal column and
`--samples 2` or `5` for the others. Only two to four samples a corner finished, not the row's ten,
for lack of CPU time; "beyond" marks a sample whose crossing lay outside the 64 ps sweep.

| corner | nominal | mismatch samples |
|---|---|---|
| tt | -12.0 ps | +23.6, -17.5 ps |
| ss | -31.2 ps | +34.3, -41.2, -27.4 ps, one beyond -60 ps |
| ff | -11.5 ps | -9.6 ps, one beyond +55 ps |

The row allows 15 ps either way in every sample. Each sample's net charge stays linear in the error
(43-73 uA of gain against 43 uA of pump current) and is simply shifted: at ss the charge at zero
error is -1.6 fC in one sample and +1.8 fC in the other.

Cause: mismatch on both sides of the detector's flops. A copy of the bench that also times the
flops' clocks (rr, rf) split three ss runs (schematic, one nominal and two mismatch samples):

| run | error at A at zero charge | clock skew at zero error at A | clock skew at zero charge |
|---|---|---|---|
| nominal | -30.8 ps | +2.3 ps | -28.8 ps |
| sample 1 | +4.6 ps | -25 ps | -20 ps |
| sample 2 | -43.5 ps | -36 ps | -79 ps |

The third column is the replica paths against the ring's mux (the bench's two mux copies): 27 and
38 ps off nominal in the samples. The last column is everything behind the clocks (the flops, the
detector's steering and output drivers, the pump): +9 and -50 ps off nominal. The pump's own
nominal part at ss is about -18 ps (cp_corner_offset.md). The bench's copies of the ring's mux
themselves move the A-path skew by up to 17 ps between samples.

Fix: not done. The compared edges' paths need devices sized for matching (or the compare moved
into the vreg domain), and the share behind the clocks has to be split between the detector's
output drivers and the pump before either is resized.

Later: the replica paths' share was mostly the lsm's averaged edge, whose shelf put the squaring
inverter's crossing 43 ps early or late (pd-lsm-averaged-edge-mismatch.md); with the lsm rising
from x alone the detector's part, read as the error at which up and dn leave the detector equally
wide, spans -15.2 to +14.6 ps over ten tt samples. Behind the pins the pump's part spans -42.3 to
+29.5 ps in the same samples and is the larger share now (cp_sample_offset.md).
