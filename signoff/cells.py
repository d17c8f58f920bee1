#!/usr/bin/env python3
"""Writes the leaf-cell lists of signoff/redmul.toml from xschem/*.sch and the SPICE leaves.

Generated lines in redmul.toml: `cells = [...]` under [library] and `cell = [...]` of the
command benches. Run after adding or removing a leaf cell: python3 signoff/cells.py
"""
import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_LEAVES = ["reg", "bias", "cp", "lpf"]


def main():
    path = os.path.join(ROOT, "signoff", "redmul.toml")
    xs = sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(ROOT, "xschem", "*.sch")))
    q = lambda names: "[" + ", ".join(f'"{n}"' for n in names) + "]"
    text = open(path).read()
    text = re.sub(r"(?m)^cells = .*$", "cells = " + q(xs), text)
    text = re.sub(r"(?m)^cell = .*$", "cell = " + q(xs + SPICE_LEAVES), text)
    open(path, "w").write(text)


if __name__ == "__main__":
    main()
