# window_margins paired a window with the wrong edges

- Failed: with a window that shut before its reference edge arrived, or stayed open across the
  next reference edge, `model/measure.py` `window_margins` matched the window to a later `win`
  fall and returned a margin for it instead of refusing the window.
- Cause: each edge was taken as the first of its kind after the `en_ref` rise, with no check that
  the edges belong to the same window.
- Fix: a window must shut after its reference edge, before the next reference edge and before the
  next window opens, and `fb` must fall before that; otherwise it raises with the window's index.
  The hand-back margin is taken to the first `fb` fall after the reference edge, so a window that
  shuts after `fb` fell gives a negative margin. Tests: `tests/test_measure.py` window cases.
