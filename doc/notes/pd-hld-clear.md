# pd: Detect never cleared

Failed: the first pd_hld (set-only latch, clear PMOS 1.0/0.15, keeper 0.42/0.5) stayed set from the
start: det sat at 0.7 V at the operating point, then rose, and the clear pulse on winp's fall (about
180 ps) lifted detb only to 0.9 V before the keeper pulled it back.

Cause: a keeper of L 0.5 against a unit clear device on a node with about 12 fF (the steering NAND,
the output inverter); the pulse ended before det crossed.

Fix: clear PMOS 2.0/0.15 and keepers of L 1.0. Detect is now cleared on every window's shutting
(detect_after_window_shut = 0), so a start-up state lasts at most one window.
