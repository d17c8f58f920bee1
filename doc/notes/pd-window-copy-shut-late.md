# pd: the window's copy shut after fb's next rise

Failed: pd bench, tt, errors of +200 and +300 ps: UP - DN of -1942 and -1840 ps. The replica of
the window fell 1.22 ns after win (its rise took 0.77 ns), while fb's next rise reached the DN flop
0.65 ns after the pin, so the window was still open for it and DN was set a second time.
Cause: the level shifter's falling edge, through a weak complement into its large input, is much
slower than its rise, and the window shuts only about half a ring period after fb's fall.
Fix: the detector's window shuts with win itself (the divider's hand-back), after both compared
copies and a replica path earlier than the copy would. Later the copy went altogether
(doc/notes/window-fast-window-late.md).
