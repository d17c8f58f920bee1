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

Cause: mismatch in front of the detector's flops, where the compared edges are still at vreg
level and slow. The bench's own copies of the ring's mux, which define the error at A, move the
A-path skew by up to 17 ps between samples (tt -42 to -55 ps, ss +2 to -15 ps, ff -51 to -63 ps); the detector's
replica paths (a mux copy, two invl and an lsm for each of refd and fb) carry more of the same
devices. The pump's own current mismatch is small next to it: the replica loop matches the
source to the sinks at vctrl, and the remaining random mismatch of a 9-finger replica sink is
estimated at 2-3%, about 5 ps on a 200 ps pulse.

Fix: not in the pump. The compared edges' paths need devices sized for matching (or the compare
moved into the vreg domain), as the detector's rework intends.
