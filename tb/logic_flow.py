#!/usr/bin/env python3
"""REDMUL control logic through the stock OpenROAD flow: slack, derate and violations."""
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import flow_reports  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "redmul_ctrl"
CORNERS = ("slow", "fast")


def run_flow(work, log):
    """Run ORFS up to its final report, echoing each stage; the exit code of make."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        sys.exit("logic_flow: FLOW_HOME does not point at OpenROAD-flow-scripts")

    # The target is finish, which ends at the final report: the stock `make lvs` fails with this
    # install and is not called.
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=" + CONFIG,
           "WORK_HOME=" + work, "finish"]
    print("logic_flow: %s" % " ".join(cmd), flush=True)
    with open(log, "w") as out:
        flow = subprocess.Popen(cmd, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
        for line in flow.stdout:
            out.write(line)
            if line.startswith("Running ") or "[INFO DRT-0199]" in line:
                print("logic_flow:   " + line.strip(), flush=True)
        return flow.wait()


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_flow")
    os.makedirs(folder, exist_ok=True)

    # Start from an empty work folder, so that no earlier report is read
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log = os.path.join(folder, "flow.log")
    start = time.time()
    rc = run_flow(work, log)
    spent = os.times()
    print("logic_flow: flow exited with %d after %.0f s (%.0f CPU-s)"
          % (rc, time.time() - start, spent.children_user + spent.children_system), flush=True)
    if rc != 0:
        sys.exit("logic_flow: the flow failed (see %s)" % log)

    # Read the reports
    reports = os.path.join(work, "reports", "sky130hd", DESIGN, "base")
    try:
        slack, counts = flow_reports.corner_report(
            flow_reports.read(os.path.join(reports, "6_corners.rpt")))
        drc = flow_reports.drc_count(flow_reports.read(os.path.join(reports, "5_route_drc.rpt")))
        derate = flow_reports.derate_pct(flow_reports.read(os.path.join(reports, "6_corners.sdc")))
        # Count every corner's slack: the slow one binds setup and the fast one hold
        lines = flow_reports.figures(slack, counts, drc, derate, CORNERS)
    except flow_reports.ReportError as reason:
        sys.exit("logic_flow: %s" % reason)

    for corner in CORNERS:
        print("logic_flow: %s corner: setup slack %.3f ns, hold slack %.3f ns"
              % (corner, slack["setup"][corner], slack["hold"][corner]))
    print("logic_flow: routing DRC %d, antenna nets %d, unrouted nets %d"
          % (drc, counts["antenna_nets"], counts["unrouted_nets"]))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
