# pd: the window shut before the detector's clocks arrived

Failed: with `win` used directly, the first pd bench gave no UP or DN pulse at all: `win` fell
0.35 ns after the injected reference edge, while the reference and fb reached the detector flops
through their replica paths (mux NAND copy, invl, ls) about 0.7-1 ns after the pins at vreg 0.9 V.
The flops were already held cleared. The same race exists with the real divider: `win` falls one ls
after the injected edge is seen, and the pd's clocks pass one ls and more.

Cause: the pd delays its two clocks by the replica path but not the window.

Fix: `win` passes the same replica path (winr), and the detector uses winp = win | winr, which opens
with `win` and shuts one replica path after it. The margin tracks vreg and the corner with the ls.
