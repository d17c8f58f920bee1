#!/usr/bin/env python3
"""REDMUL control logic bench: the Icarus bench on an event-level line, then the logic
around the loop model through d_cosim in ngspice. Prints checks and failures."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import logic_checks  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "redmul_ctrl.sv")
GLUE = os.path.join(ROOT, "model", "ctrl_cosim.sv")
DECK = os.path.join(ROOT, "tb", "logic_loop.cir")

# Loop scenarios: name, SCENARIO parameter, stop time (s)
SCENARIOS = (
    ("pinned", 0, "40u"),
    ("mode_first", 1, "20u"),
    ("reference_first", 2, "20u"),
    ("doubling", 3, "20u"),
)


def compile_vvp(out, top, sources, params=()):
    cmd = ["iverilog", "-g2012", "-s", top, "-o", out]
    for key, value in params:
        cmd += ["-P", "%s.%s=%s" % (top, key, value)]
    subprocess.run(cmd + list(sources), check=True)


def count(text, bench, log):
    """(checks, failures) of one run, printing each check; None when it cannot be counted."""
    try:
        results = logic_checks.parse(text, bench)
    except logic_checks.BenchIncomplete as reason:
        print("logic: %s (see %s)" % (reason, log), flush=True)
        return None
    for name, ok in results:
        print("  %-40s %s" % (name, "pass" if ok else "FAIL"))
    checks, failed = logic_checks.tally(results)
    print("logic: %s: %d checks, %d failed" % (bench, checks, failed), flush=True)
    return checks, failed


def event_bench(folder):
    print("logic: Icarus bench on the event-level line", flush=True)
    vvp = os.path.join(folder, "logic_tb.vvp")
    compile_vvp(vvp, "logic_tb", [os.path.join(ROOT, "tb", "logic_tb.sv"), RTL])
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    log = os.path.join(folder, "logic_tb.log")
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print("logic: vvp exited with %d (see %s)" % (run.returncode, log))
        return None
    return count(run.stdout, "logic_tb", log)


def loop_bench(folder, name, scenario, tstop):
    print("logic: loop model, scenario %s" % name, flush=True)
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    compile_vvp(os.path.join(work, "logic_loop.vvp"), "logic_loop",
                [os.path.join(ROOT, "tb", "logic_loop.sv"), GLUE, RTL],
                [("SCENARIO", scenario)])
    log = os.path.join(work, "ngspice.log")
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", "-D", "run_tstop=%s" % tstop, DECK],
                             cwd=work, stdout=f, stderr=subprocess.STDOUT)
    spent = os.times()
    print("logic: %s: ngspice exited with %d, %.0f CPU-s spent in runs so far"
          % (name, rc, spent.children_user + spent.children_system), flush=True)
    text = open(log, errors="replace").read()
    if rc != 0:
        print("logic: ngspice exited with %d (see %s)" % (rc, log))
        return None
    return count(text, "logic_loop", log)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    subprocess.check_call(["make", "-s", "-C", ROOT, "osdi"], stdout=subprocess.DEVNULL)

    # Run every part, then total
    parts = [event_bench(folder)]
    for name, scenario, tstop in SCENARIOS:
        parts.append(loop_bench(folder, name, scenario, tstop))
    try:
        lines = logic_checks.figures(parts)
    except logic_checks.BenchIncomplete as reason:
        sys.exit("logic: %s" % reason)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
