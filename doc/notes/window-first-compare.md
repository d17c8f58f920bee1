# Window bench: the first compare after start-up pulled the wrong way

Failed: started 3% slow with the pump on from t = 0, the first window gave 807 ps of DN against
90 ps of UP (tt), although the line was slow.
Cause: the divider's count at the operating point is arbitrary, so the first window opened early
and its fb edge came before the reference edge. In the IP the pump is enabled only after the
search, with the divider long in step.
Fix: the window bench runs the ring and divider for two reference cycles with the pump off, then
enables it; signs are judged per interval between replaced edges from then on.
