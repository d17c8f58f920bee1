"""The whole transistor MDLL as an ngspice deck, shared by the loop and window benches.

The deck instantiates redmul_ana (ip/redmul_ana.spice) with every analog block as transistors,
from the netlist of leaf cells that signoff writes ($SIGNOFF_NETLIST) and the corner's models
($SIGNOFF_HEADER). The logic is not built yet: the deck holds its codes (band, N, icp) and drives
preset and cp_en as the sequencer would at the end of calibration. The reference enters through
50 ohm with 200 ps edges; the output drives the line driver's input (the kit's clkbuf_16 with 1 pF
and 30 fF of wire on its output, on a supply of its own so that it is not counted as the IP's).
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import numpy as np  # noqa: E402

import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Blocks above the leaf cells, included in this order (redmul_ana last).
UPPER = ["mux_in", "vcdl", "mux_tap", "inv", "divn", "pd", "refbuf", "refdly", "obuf", "redmul_ana"]

T0 = 2e-9          # the reference's first rising edge

NSEL = {4: 0, 5: 1, 8: 2, 10: 3, 16: 4, 20: 5}

# Saved vectors, written by wrdata; names as measure.read_wrdata returns them.
SAVE = ["xdut.osc", "xdut.refd", "xdut.en_ref", "win", "xdut.fb", "xdut.vctrl",
        "xdut.vreg", "xdut.up", "xdut.dn", "xdut.a", "xdut.en_fb", "clk_out",
        "xdut.xmuxin.nf", "xdut.xmuxin.nr"]


# Blocks that the settling run's behavioural oscillator and divider stand in for.
STAND_IN_DROP = {"xmuxin", "xline", "xmuxtap", "xinv", "xe1b", "xls_osc", "xls_e1", "xls_fb",
                 "xdivn"}


class OpFailed(SystemExit):
    """ngspice's operating point failed and it fell back to a transient one."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return v


def mux_reference():
    """The net that carries the reference into mux_in inside redmul_ana."""
    for line in open(os.path.join(ROOT, "ip", "redmul_ana.spice")):
        words = line.split()
        if words and words[0].lower() == "xmuxin":
            return words[3].lower()
    raise SystemExit("ip/redmul_ana.spice has no Xmuxin instance")


def mux_hold():
    """The mux's own hold on the reference (rh), as a saved name, or None if it has none."""
    for line in open(os.path.join(ROOT, "ip", "mux_in.spice")):
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX" and "rh" in (w.lower() for w in words[1:-1]):
            return "xdut.xmuxin.rh"
    return None


def saved():
    """The vectors the deck saves: SAVE, the mux's reference where it is not refd, and the
    mux's hold on the reference where it has one."""
    ref = mux_reference()
    hold = mux_hold()
    return (SAVE + ([f"xdut.{ref}"] if ref != "refd" else [])
            + ([hold] if hold else []))


def stand_in_top(run_dir):
    """redmul_ana without the ring and the divider, as redmul_settle: the ring's nets vctrl,
    fb, osc, refd and the mux's reference become ports, and wire loads left on no device are
    dropped. Returns the file's path and the extra ports."""
    ref = mux_reference()
    ports = ["vctrl", "fb", "osc", "refd"] + ([ref] if ref != "refd" else [])
    src = open(os.path.join(ROOT, "ip", "redmul_ana.spice")).read().splitlines()
    body, header = [], []
    in_header = False
    for line in src:
        words = line.split()
        low = [w.lower() for w in words]
        in_header = low[:1] == [".subckt"] or (in_header and low[:1] == ["+"])
        if in_header:
            header.append(line)
            continue
        if low[:1] and low[0] in STAND_IN_DROP:
            continue
        body.append(line)
    used = set(ports)
    for line in header:
        used.update(w.lower() for w in line.split()[2 if line.lower().startswith(".subckt") else 1:])
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            used.update(w.lower() for w in words[1:-1])
    kept = []
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0][0] in "cC" and not all(w.lower() in used for w in words[1:3]):
            continue
        kept.append(line.replace(".ends redmul_ana", ".ends redmul_settle"))
    header[0] = header[0].replace("redmul_ana", "redmul_settle", 1)
    header[-1] += " " + " ".join(ports)
    path = os.path.join(run_dir, "redmul_settle.spice")
    with open(path, "w") as f:
        f.write("\n".join(["* Analog top without ring and divider"] + header + kept) + "\n")
    return path, ports


def stand_in_lines(ports, params, vdd, parked=False):
    """The model's behavioural ring (model/ring.va) and divider (model/divider.cir), with the
    corner's fitted parameters, around redmul_settle.

    The ring takes the mux's reference and the divider refd, as mux_in and divn do; fb, osc
    and the window go back to the transistor detector and buffer through bridges.

    Keep the ring's reference analog: through the model's digital reference path (refd, an
    adc bridge, t_ref_a - t_fb_a) each injected edge moved by up to a 10 ps time step, and at ss
    the settled cycles scattered over 13 ps, wider than the lock test's 10 ps window.

    A parked stand-in holds a low and fb high by sources in place of the ring, as the ring
    stands while it is held parked, for an operating point without the ring's states."""
    ref = ports[-1]
    model = open(os.path.join(ROOT, "model", "mdll.cir")).read()
    card = model[model.index(".model ring"):model.index(".model pump")].strip()
    return [f".include {params}",
            f".include {ROOT}/model/divider.cir",
            "a_dig [refd nsel0 nsel1 nsel2] [refd_d nsel0_d nsel1_d nsel2_d] to_dig",
            "a_ena [en_ref_d en_fb_r] [en_ref en_fb] to_ana",
            (f"Nring vctrl band0 band1 {ref} en_ref en_fb a fb 0 ring" if not parked
             else f"Va_parked a 0 0\nVfb_parked fb 0 {vdd}"),
            "a_ring [a fb] [ad fbd] to_dig",
            "Xdiv fbd ad refd_d nsel0_d nsel1_d nsel2_d en_fb_d en_ref_d win_d divider",
            "a_osc fbd osc_d osc_inv",
            "a_out [win_d osc_d] [win osc] to_ana",
            "Cw_en_fb en_fb 0 4f", "Cw_en_ref en_ref 0 4f",
            "* Hold the ring parked through the operating point, which has no stable state",
            f"Vrun run 0 PWL(0 0 0.5n 0 0.52n {vdd})",
            "a_run [run] [run_d] to_dig",
            "a_hold [en_fb_d run_d] en_fb_r ring_and",
            card,
            ".model ring_and d_and(rise_delay=1p fall_delay=1p input_load=0)",
            ".model osc_inv d_inverter(rise_delay=1p fall_delay=1p input_load=0)",
            f".model to_dig adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p"
            " fall_delay=1p)",
            f".model to_ana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}"
            " input_load=0 t_rise=10p t_fall=10p)"]


def ref_pwl(tref, edge, cycles, vdd, t0, step_at=None, step=0.0):
    """PWL points of a 50% reference: first rising edge at t0, a phase step from cycle step_at."""
    pts = [(0.0, 0.0)]
    for k in range(cycles):
        d = step if (step_at is not None and k >= step_at) else 0.0
        tr = t0 + k * tref + d
        tf = tr + tref / 2
        pts += [(tr, 0.0), (tr + edge, vdd), (tf, vdd), (tf + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def logic_level(name, node, bit, vdd):
    # a held logic code: a CMOS output of the logic, modelled as its rail through 200 ohm
    return f"V{name} {node}_s 0 {vdd if bit else 0}\nR{name} {node}_s {node} 200\n"


def deck(run_dir, *, n, band, icp, fref, cycles, t_release, tstep_max, vctrl0=None, preset=True,
         step_at=None, step=0.0, title="MDLL loop", t_extra=0.0, name="loop", stand_in=None,
         icp_at=None, stepped=False, op_file=None, ic_file=None):
    """Write the deck into run_dir and return its path, the wrdata file's path and the stop time.

    The charge pump is enabled at t_release; with preset, vctrl is held at pre_v by the filter's
    preset switch until then; without it, vctrl starts at vctrl0 (an .ic on the filter) and the
    ring and divider run from the start with the pump off, as in the sequencer's search.
    A t_release of None keeps the pump off for the whole run. The run stops t_extra after the
    last reference cycle; name sets the deck's and the waveforms' file names. stand_in, the
    corner's fitted parameter file of the model, replaces the ring and the divider by their
    behavioural models (see stand_in_lines). With icp_at, the icp code is 0 until then.
    A stepped deck leaves its run to run_stepped: its control block stops after the save, and
    the commands that end the run go to <deck>.end. With op_file the deck takes the operating
    point alone, of the stand-in with the ring held parked by sources, and writes its node
    voltages there as .ic lines; with ic_file the transient starts from those (uic) and takes
    no operating point of its own.
    """
    vdd = float(env("SIGNOFF_VDD"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    tref = 1.0 / fref
    t0 = T0
    tstop = t0 + cycles * tref + t_extra
    if t_release is None:
        t_release = 2 * tstop
    lines = [f"* {title}: N = {n}, band {band}, icp {icp}, fref {fref / 1e6:g} MHz",
             f".include {header}", f".include {netlist}"]
    upper = UPPER
    if stand_in:
        top, ports = stand_in_top(run_dir)
        upper = [b for b in UPPER if b not in ("divn", "redmul_ana")]
    lines += [f".include {ROOT}/ip/{b}.spice" for b in upper]
    if stand_in:
        lines.append(f".include {top}")
        lines += stand_in_lines(ports, stand_in["params"], vdd, parked=op_file is not None)
    lines.append(".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
                 .replace("$PDK_ROOT", env("PDK_ROOT")))
    lines.append(f"Vdd vdd 0 {vdd}")
    lines.append(f"Vddl vddl 0 {vdd}")
    ns = NSEL[n]
    codes = {"band0": band & 1, "band1": band >> 1 & 1,
             "nsel0": ns & 1, "nsel1": ns >> 1 & 1, "nsel2": ns >> 2 & 1}
    for node, bit in codes.items():
        lines.append(logic_level(node, node, bit, vdd).rstrip())

    # The icp code is written at icp_at, from 0 (no pump current), when icp_at is given
    for k in range(5):
        bit = icp >> k & 1
        if icp_at is None or not bit:
            lines.append(logic_level(f"icp{k}", f"icp{k}", bit, vdd).rstrip())
        else:
            lines.append(f"Vicp{k} icp{k}_s 0 PWL(0 0 {icp_at:.6e} 0 {icp_at + 0.2e-9:.6e} {vdd})"
                         f"\nRicp{k} icp{k}_s icp{k} 200")
    # enabled since long before the transient (the operating point holds the bias, the regulator's
    # filtered cascode gate and vreg settled): the run starts where the sequencer's BIAS wait ends.
    # preset is held until release; the charge pump is enabled at release.
    lines.append(f"Ven en_s 0 {vdd}\nRen en_s en 200")
    # preset1 preset0 = 10 selects pre_v, 00 releases the filter
    if preset:
        lines.append(f"Vpre1 pre1_s 0 PWL(0 {vdd} {t_release:.6e} {vdd} {t_release + 0.2e-9:.6e} 0)"
                     "\nRpre1 pre1_s preset1 200")
    else:
        # no preset: the run starts in TRACK from vctrl0 (the preset switch would overwrite it)
        lines.append("Vpre1 pre1_s 0 0\nRpre1 pre1_s preset1 200")
    lines.append("Vpre0 pre0_s 0 0\nRpre0 pre0_s preset0 200")
    lines.append(f"Vcpen cpen_s 0 PWL(0 0 {t_release:.6e} 0 {t_release + 0.2e-9:.6e} {vdd})"
                 "\nRcpen cpen_s cp_en 200")
    lines.append(f"Vref ref_s 0 PWL({ref_pwl(tref, 200e-12, cycles + 1, vdd, t0, step_at, step)})")
    lines.append("Rref ref_s ref_in 50")
    lines.append("Cpad ref_in 0 50f")
    lines.append("Xdut vdd 0 ref_in en preset0 preset1 cp_en band0 band1 nsel0 nsel1 nsel2 "
                 "icp0 icp1 icp2 icp3 icp4 clk_out ref_clk win slow_q lag_q far_q redmul_ana")
    if stand_in:
        lines[-1] = lines[-1].replace(" redmul_ana", " " + " ".join(ports) + " redmul_settle")
    # line driver input: the kit's clkbuf_16, 1 pF and 30 fF of wire on its output
    lines.append("Xdrv clk_out 0 0 vddl vddl drv_out sky130_fd_sc_hd__clkbuf_16")
    lines.append("Cdrv drv_out 0 1.03p")
    lines.append("Clogic ref_clk 0 20f")
    lines.append("Cstat win 0 5f\nCslow slow_q 0 5f\nClag lag_q 0 5f\nCfar far_q 0 5f")
    vctrl = "vctrl" if stand_in else "xdut.vctrl"
    if vctrl0 is not None:
        lines.append(f".ic v({vctrl})={vctrl0}")
        lines.append(f".nodeset v({vctrl})={vctrl0}")

    # Hold obuf's averaging node at mid-rail for the operating point. The kit's xhigh_po body
    # resistance falls through zero above about 200 V across it, so a node set only through one
    # has a false solution near 1e15 V (found by the ripple bench's trim; a retried start at ss
    # that left clk_out at 80 % duty is likely the same)
    if ic_file:
        lines.append(f".include {ic_file}")
    else:
        lines.append(f".ic v(xdut.xobuf.avg)={vdd / 2:.4g}")
    lines.append(".option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15")

    # Use KLU: at ff the default solver's operating point failed from some starts (singular
    # matrix in the output buffer's source stepping) where KLU's converged by gmin stepping
    lines.append(".option klu")
    if stand_in:
        # Tie every node to ground through 1 TOhm: the ring model's ramp states have no DC
        # path, and the operating point needs one
        lines.append(".option rshunt=1e12")
    lines.append(f".tran 1p {tstop:.6e} 0 {tstep_max:.3e}" + (" uic" if ic_file else ""))
    wr = os.path.join(run_dir, f"{name}.txt")
    names = saved()
    if stand_in:
        outside = set(ports) | {"a", "en_fb", "en_ref"}
        names = [x[5:] if x.startswith("xdut.") and x[5:] in outside else x for x in names
                 if not (x.count(".") > 1 and x.split(".")[1] in STAND_IN_DROP)]
    save = " ".join(f"v({x})" for x in names) + " i(vdd)"
    osdi = [f"pre_osdi {ROOT}/build/osdi/ring.osdi"] if stand_in else []
    ending = [f"wrdata {wr} {save}", "let tend = time[length(time)-1]",
              "echo \"sim_end_s = $&tend\"", f"let vstart = v({vctrl})[0]",
              "echo \"vctrl_t0_v = $&vstart\""]
    lines += [".control"] + osdi + ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                    "set numdgt=15", f"save {save}"]
    path = os.path.join(run_dir, f"{name}.sp")
    if op_file:
        lines = [x for x in lines if not x.startswith(".tran ")]
        lines += ["op", f"wrnodev {op_file}", f"let vstart = v({vctrl})",
                  "echo \"vctrl_t0_v = $&vstart\"", "quit", ".endc", ".end"]
    elif stepped:
        with open(path + ".end", "w") as f:
            f.write("\n".join(ending) + "\n")
        lines += [".endc", ".end"]
    else:
        lines += ["run"] + ending + ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, wr, tstop


def run(path, log, vctrl0=None, tol=2e-3, transient_op=False):
    """Run ngspice on the deck; a failed or cut-short simulation ends the bench with an error.

    ngspice falls back to a transient operating point that drops the .ic when its operating
    point fails, and then runs from elsewhere without a word: that fallback fails the run, and
    with vctrl0 given so does a vctrl at t = 0 more than tol (V) from it. A deck whose start
    needs no .ic (vctrl held at a preset) may pass transient_op and vctrl0, the preset: its
    transient operating point is then taken where it finished and held vctrl at vctrl0.
    A log already there, a run that is being taken again, is kept as <log>.previous.
    """
    if os.path.exists(log):
        os.replace(log, log + ".previous")
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-b", path], stdout=f, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path))
        _, status, usage = os.wait4(proc.pid, 0)
    return judge_log(path, log, os.waitstatus_to_exitcode(status), usage, vctrl0, tol,
                     transient_op)


def run_stepped(path, log, stops, probe, done, vctrl0=None, tol=2e-3, transient_op=False):
    """Run a stepped deck (deck(..., stepped=True)) in ngspice's pipe mode, and end it early.

    The run halts at each time of stops in turn (s, increasing), writes the vectors of probe
    (names as in a save line) so far and hands them, as read() reads them, to done; once
    done returns True the run ends there, else it goes on to the next stop and at the last to
    the deck's end. The deck's closing commands then write its waveforms, and the log is judged
    as run's. Returns the log's text and the time the run reached (s).
    """
    stops = [float(x) for x in stops]
    if any(b <= a for a, b in zip(stops, stops[1:])):
        raise ValueError("the stops must increase")
    ending = open(path + ".end").read().splitlines()
    probe_file = os.path.join(os.path.dirname(path), "probe.txt")
    if os.path.exists(log):
        os.replace(log, log + ".previous")
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-p", path], stdin=subprocess.PIPE,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                bufsize=1, cwd=os.path.dirname(path))

        def send(commands):
            try:
                proc.stdin.write("\n".join(commands + ["echo @@mark"]) + "\n")
                proc.stdin.flush()
            except BrokenPipeError:
                return None
            text = []
            while True:
                line = proc.stdout.readline()
                if not line:
                    return None
                f.write(line)
                if line.strip() == "@@mark":
                    return "".join(text)
                text.append(line)

        reached = 0.0
        started = False
        for t_stop in stops:
            if send([f"stop when time > {t_stop:.6e}", "resume" if started else "run",
                     "delete all", "let tnow = time[length(time)-1]",
                     "echo \"@@time $&tnow\""]) is None:
                break
            started = True
            f.flush()
            m = re.findall(r"^@@time (\S+)", open(log).read(), re.M)
            reached = float(m[-1]) if m else 0.0

            # echo prints the time to six digits, so a stop just reached may read a hair short
            if reached < t_stop * (1 - 1e-5):
                break
            if send([f"wrdata {probe_file} " + " ".join(f"v({x})" for x in probe)]) is None:
                break
            if done(read(probe_file)):
                print(f"{os.path.basename(path)}: ended at {reached * 1e9:.1f} ns", flush=True)
                break
        else:
            send(["resume" if started else "run", "let tnow = time[length(time)-1]",
                  "echo \"@@time $&tnow\""])
        send(ending)
        try:
            proc.stdin.write("quit\n")
            proc.stdin.close()
        except BrokenPipeError:
            pass
        for line in proc.stdout:
            f.write(line)
        _, status, usage = os.wait4(proc.pid, 0)
    text = judge_log(path, log, os.waitstatus_to_exitcode(status), usage, vctrl0, tol,
                     transient_op)
    m = re.findall(r"^@@time (\S+)", text, re.M)
    if not m:
        raise SystemExit(f"ngspice never reached its first stop; see {log}")
    return text, float(m[-1])


def judge_log(path, log, returncode, usage, vctrl0, tol, transient_op):
    """The log of an ngspice run with its CPU time appended, or SystemExit on a failed run."""
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as f:
        f.write(f"ngspice_cpu_s = {cpu:.1f}\n")
    print(f"{os.path.basename(path)}: ngspice took {cpu / 60:.2f} CPU-min", flush=True)
    text = open(log).read()
    if returncode != 0:
        raise SystemExit(f"ngspice exited {returncode}; see {log}")
    if "Transient op started" in text:
        if not (transient_op and vctrl0 is not None
                and "Transient op finished successfully" in text):
            raise OpFailed(f"ngspice's operating point failed (transient operating point); "
                           f"see {log}")
        print(f"{os.path.basename(path)}: operating point from ngspice's transient operating "
              "point, no .ic to lose", flush=True)
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN"):
        if bad in text:
            raise SystemExit(f"ngspice reported '{bad}'; see {log}")
    if vctrl0 is not None:
        m = re.search(r"^vctrl_t0_v = (\S+)", text, re.M)
        if m is None:
            raise SystemExit(f"no vctrl at t = 0 in {log}: the start is not known")
        v = float(m.group(1))
        if abs(v - vctrl0) > tol:
            raise SystemExit(f"vctrl at t = 0 is {v:.4f} V, not the start {vctrl0:.4f} V: "
                             f"the operating point did not hold it; see {log}")
    return text


def bias_instance():
    """The bias block's instance, each port on the net of its own name (vss on ground)."""
    for line in open(os.path.join(ROOT, "ip", "bias.spice")):
        words = line.split()
        if words[:2] == [".subckt", "bias"]:
            return "Xbias " + " ".join("0" if w == "vss" else w for w in words[2:]) + " bias"
    raise SystemExit("ip/bias.spice has no .subckt bias line")


def ring_deck(run_dir, points, *, tstop=30e-9, tstep_max=10e-12, name="ring"):
    """Write a deck of the free-running transistor ring at each (band, vctrl) of points.

    The ring is the IP's own (reg, mux_in, vcdl, mux_tap, inv) with the loads the IP puts on it
    (level shifters, the detector's replica gate and its 3.9 pF decap on vreg, the divider's
    inputs), on the real bias, and vctrl is held through 1 kOhm onto 4 pF. Each point writes T
    and vreg to its own file.
    Returns the deck's path and the list of (band, vctrl, wrdata path). The deck also prints
    pre_v_v, the bias's preset voltage.
    """
    vdd = float(env("SIGNOFF_VDD"))
    lines = ["* ring runs of the loop bench", f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT}/ip/{b}.spice" for b in ("mux_in", "vcdl", "mux_tap", "inv")]
    lines += [".param vc=1.0 bs0=0 bs1=0",
              f"Vdd vdd 0 {vdd}",
              f"Ven ens 0 {vdd}", "Ren ens en 1k",
              bias_instance(),
              "Vc vcs 0 {vc}", "Rc vcs vctrl 1k", "Clpf vctrl 0 4p",
              "Xreg vdd 0 vctrl vcas ibias vreg reg",
              f"Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {vdd})", "Rfb enfbs en_fb 1k",
              "Rer en_ref 0 1k", "Rrd refd 0 1k",
              f"Vb0 b0s 0 {{bs0*{vdd}}}", "Rb0 b0s band0 1k",
              f"Vb1 b1s 0 {{bs1*{vdd}}}", "Rb1 b1s band1 1k",
              "Xmuxin  vreg 0 refd fb en_ref en_fb A mux_in",
              "Xline   vreg 0 vbn A e1 tap1 tap3 tap5 tap9 band0 band1 vcdl",
              "Xmuxtap vreg 0 tap1 tap3 tap5 tap9 band0 band1 T Tb mux_tap",
              "Xinv    vreg 0 T fb inv",
              "Xls_osc vdd vreg 0 T Tb osc ls",
              "Xe1b    vreg 0 e1 e1b invl",
              "Xls_e1  vdd vreg 0 e1 e1b e1v ls",
              "Xls_fb  vdd vreg 0 fb T fbv ls",
              "Xpdrep  vreg 0 fb vreg pdr nand2l",
              "XCpd    vreg 0 sky130_fd_pr__cap_mim_m3_1 W=44 L=44",
              "Cosc osc 0 10f", "Ce1v e1v 0 3f", "Cfbv fbv 0 3f",
              "Cw_A A 0 1f", "Cw_T T 0 2f", "Cw_Tb Tb 0 2f", "Cw_fb fb 0 3f", "Cw_e1b e1b 0 1f",
              ".option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "op", "let pv = v(pre_v)", "echo \"pre_v_v = $&pv\"", "destroy all"]
    files = []
    for k, (band, vc) in enumerate(points):
        wr = os.path.join(run_dir, f"{name}_{k}.txt")
        files.append((band, vc, wr))
        lines += [f"alterparam vc = {vc:.5f}", f"alterparam bs0 = {band & 1}",
                  f"alterparam bs1 = {band >> 1 & 1}", "reset",
                  f"tran 1p {tstop:.4e} 0 {tstep_max:.3e}", f"wrdata {wr} v(t) v(vreg)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, files


def ring_frequency(path, settle=8e-9):
    """Frequency of the ring in a ring_deck file: rising crossings of T at half of vreg after
    settle, first to last over their count; 0 when fewer than four crossings (a stopped ring)."""
    d = measure.read_wrdata(path)
    t = d["time"]
    half = float(np.median(d["vreg"][t > settle])) / 2
    r = measure.edges(t, d["t"], half, "rise")
    r = r[r > settle]
    if r.size < 4:
        return 0.0
    return (r.size - 1) / (r[-1] - r[0])


def read(wr):
    """A run's waveforms (measure.read_wrdata), with the stand-in's outside nets under the names
    they have inside redmul_ana (xdut.fb for fb, and so on)."""
    d = measure.read_wrdata(wr)
    for name in saved():
        if name not in d and name.startswith("xdut.") and name[5:] in d:
            d[name] = d[name[5:]]
    return d


def ref_cycles(d, vdd, n, after=0.0):
    """The output's reference cycles in a run's waveforms d (measure.read_wrdata), as the loop
    bench judges them: the reference edges that entered the ring (en_ref high as the mux's
    reference crossed vdd/2) after time `after`, their injected output edges, and
    measure.ref_cycles of those. Returns (cycles, ref_rise, entered), ref_rise at the mux.

    Take the crossing at the mux, not at refd: at ss en_ref rises within 0.1 ns of refd and
    after it as often as not, yet some 0.4 ns before the delayed copy that the mux takes."""
    t = d["time"]
    osc_r = measure.edges(t, d["xdut.osc"], vdd / 2, "rise")
    ref_r = measure.edges(t, d[f"xdut.{mux_reference()}"], vdd / 2, "rise")
    entered = ref_r[measure.sample(t, d["xdut.en_ref"], ref_r) > vdd / 2]
    entered = entered[entered > after]
    inj = measure.injected_edges(osc_r, entered)
    return measure.ref_cycles(osc_r, inj, n), ref_r, entered
