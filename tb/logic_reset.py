#!/usr/bin/env python3
"""REDMUL control logic reset test in Icarus: prints unknown_outputs."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_reset")
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "logic_reset.vvp")

    # Compile and run
    print("logic_reset: compiling tb/logic_reset.sv with rtl/redmul_ctrl.sv", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "tb", "logic_reset.sv"),
                    os.path.join(ROOT, "rtl", "redmul_ctrl.sv")], check=True)
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        sys.exit("logic_reset: vvp exited with %d: %s" % (run.returncode, run.stderr.strip()))

    # Read the figure
    figures = FIGURE.findall(run.stdout)
    if "logic_reset done" not in run.stdout or len(figures) != 1:
        sys.exit("logic_reset: the run did not finish with one unknown_outputs line")


if __name__ == "__main__":
    main()
