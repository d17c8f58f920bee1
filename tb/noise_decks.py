"""Ring noise decks"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Ring blocks flattened one level, so that every leaf gate's output is a top-level node
RING_BLOCKS = [
    ("mux_in", "muxin", "vreg 0 refd fb en_ref en_fb a"),
    ("vcdl", "line", "vreg 0 vbn a e1 tap1 tap3 tap5 tap9 band0 band1"),
    ("mux_tap", "muxtap", "vreg 0 tap1 tap3 tap5 tap9 band0 band1 t tb"),
    ("inv", "inv", "vreg 0 t fb"),
]

# Band k's tap, a vcdl port
TAPS = {0: "tap1", 1: "tap3", 2: "tap5", 3: "tap9"}

SUPPLIES = {"vreg", "vdd", "0"}

# The IP's other loads on the ring, as the line bench puts them
LOADS = """\
Xe1b vreg 0 e1 e1b invl
Xls_osc vdd vreg 0 t tb osc ls
Xls_e1 vdd vreg 0 e1 e1b e1v ls
Xls_fb vdd vreg 0 fb t fbv ls
Xpdrep vreg 0 fb vreg pdr nand2l
Cosc osc 0 10f
Ce1v e1v 0 3f
Cfbv fbv 0 3f
Cw_a a 0 1f
Cw_t t 0 2f
Cw_tb tb 0 2f
Cw_fb fb 0 3f
Cw_e1b e1b 0 1f
"""

TRAN_OPTIONS = ".option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16"


class DeckError(RuntimeError):
    """A simulation failed or produced no usable result."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set: run through a signoff command bench")
    return value


def read_subckt(block):
    """Ports and element lines of the one .subckt in ip/<block>.spice."""
    path = os.path.join(ROOT, "ip", f"{block}.spice")
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    head = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or len(ends) != 1 or ends[0] < head[0]:
        raise DeckError(f"{path}: expected exactly one .subckt ... .ends")
    ports = lines[head[0]].lower().split()[2:]
    return ports, lines[head[0] + 1:ends[0]]


def instance(block, renames):
    """An instance line of ip/<block>.spice, each port on the node of its own name or a rename."""
    ports, _ = read_subckt(block)
    nodes = [renames.get(p, p) for p in ports]
    return f"X{block} {' '.join(nodes)} {block}"


def flatten(block, prefix, actual):
    """Element lines of one block instance, its internal nodes named prefix_node.

    Returns (lines, gates): gates lists (instance, cell, nodes) for every leaf instance."""
    ports, body = read_subckt(block)
    actual = actual.lower().split()
    if len(actual) != len(ports):
        raise DeckError(f"{block}: {len(ports)} ports, {len(actual)} nodes given")
    mapping = dict(zip(ports, actual))

    def node(name):
        name = name.lower()
        return mapping.get(name, name if name == "0" else f"{prefix}_{name}")

    lines, gates = [], []
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        name = f"{tokens[0]}_{prefix}"
        if kind == "x":
            plain = [t for t in tokens[1:] if "=" not in t]
            nodes, cell = [node(t) for t in plain[:-1]], plain[-1].lower()
            params = [t for t in tokens[1:] if "=" in t]
            lines.append(" ".join([name] + nodes + [cell] + params))
            gates.append((name.lower(), cell, nodes))
        elif kind in "crl":
            lines.append(" ".join([name, node(tokens[1]), node(tokens[2])] + tokens[3:]))
        else:
            raise DeckError(f"{block}: element {tokens[0]} not handled by the flattener")
    return lines, gates


def ring(band):
    """Bias, regulator, ring blocks and loads; returns (lines, gates)."""
    lines = [
        "Vdd vdd 0 {vdd}",
        instance("bias", {"vss": "0"}),
        instance("reg", {"vss": "0", "vreg": "vregr"}),
        "Vload vregr vreg 0",
    ]
    gates = []
    for block, prefix, actual in RING_BLOCKS:
        block_lines, block_gates = flatten(block, prefix, actual)
        lines += block_lines
        gates += block_gates
    lines += LOADS.splitlines()
    lines += [
        "Ven ens 0 {vdd}", "Ren ens en 1k",
        "Rer en_ref 0 1k", "Rrd refd 0 1k",
        f"Vb0 b0s 0 {{{band & 1}*vdd}}", "Rb0 b0s band0 1k",
        f"Vb1 b1s 0 {{{band >> 1 & 1}*vdd}}", "Rb1 b1s band1 1k",
    ]
    return lines, gates


def cell_pins():
    """Pin roles of every leaf cell in the netlist: cell -> (gate pins, channel pins).

    A gate pin drives a transistor gate; a channel pin meets a drain or source, so the cell
    can drive it."""
    path = env("SIGNOFF_NETLIST")
    cells, name, ports, lines = {}, None, [], []
    for raw in open(path).read().splitlines():
        line = re.sub(r"'[^']*'", "0", raw.split("$")[0]).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            name, ports = tokens[1].lower(), [t.lower() for t in tokens[2:] if "=" not in t]
            gate, channel = set(), set()
        elif head == ".ends" and name:
            cells[name] = ([p for p in ports if p in gate], [p for p in ports if p in channel])
            name = None
        elif name and head[0] in "xm":
            plain = [t.lower() for t in tokens[1:] if "=" not in t]
            if len(plain) >= 5 and "fet" in plain[4]:
                drain, g, source, _ = plain[:4]
                gate.add(g)
                channel.update((drain, source))
    if not cells:
        raise DeckError(f"{path}: no .subckt found")
    return cells


def gate_graph(gates):
    """Edges input node -> driven node over the leaf gates, and the drivers of each node."""
    roles = cell_pins()
    edges, driven_by = {}, {}
    for inst, cell, nodes in gates:
        if cell not in roles:
            raise DeckError(f"cell {cell} of {inst} is not in the netlist")
        ports = cell_ports(cell)
        pin = dict(zip(ports, nodes))
        inputs = [pin[p] for p in roles[cell][0] if pin[p] not in SUPPLIES]
        outputs = [pin[p] for p in roles[cell][1] if pin[p] not in SUPPLIES]
        for v in outputs:
            driven_by.setdefault(v, []).append((inst, cell, nodes))
            for u in inputs:
                edges.setdefault(u, set()).add(v)
    return edges, driven_by


def cell_ports(cell):
    path = env("SIGNOFF_NETLIST")
    for line in open(path).read().splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            return [t.lower() for t in tokens[2:] if "=" not in t]
    raise DeckError(f"cell {cell} is not in {path}")


def ring_path(gates, band, toggling):
    """The ring's nodes in the edge's order from a, through band's tap, over toggling nodes."""
    edges, driven_by = gate_graph(gates)

    def shortest(start, goal):
        seen, queue = {start: None}, [start]
        while queue:
            u = queue.pop(0)
            for v in sorted(edges.get(u, ())):
                if v in toggling and v not in seen:
                    seen[v] = u
                    queue.append(v)
        if goal not in seen:
            raise DeckError(f"no toggling path from {start} to {goal}")
        walk = [goal]
        while walk[-1] != start:
            walk.append(seen[walk[-1]])
        return walk[::-1]

    tap = TAPS[band]
    nodes = shortest("a", tap) + shortest(tap, "a")[1:-1]
    if len(nodes) % 2 == 0:
        raise DeckError(f"ring path {nodes} has an even count of stages")
    return nodes, {n: driven_by[n] for n in nodes}


def header(title):
    return [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
            f".param vdd={env('SIGNOFF_VDD')}"]


def run(path, log):
    """Run ngspice on a deck; any error, or a non-zero exit, raises DeckError."""
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path))
    text = open(log).read()
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode}; see {log}")
    for bad in ("Error", "error:", "Timestep too small", "doAnalyses:", "aborted", "singular"):
        if bad in text:
            raise DeckError(f"ngspice reported '{bad}'; see {log}")
    return text


def ring_tran(run_dir, tag, band, vctrl, tstop, tmax, save, kicks=None):
    """Free-running ring at a held vctrl; kicks maps node -> list of (time, charge).

    The ring starts from the parked state (en_fb rises at 0.5 ns) and vctrl is held by the
    bench. Returns the path of the wrdata file with time and the saved node voltages."""
    lines, _ = ring(band)
    deck = header(f"Ring transient {tag}") + lines
    deck += [
        f"Vc vctrl 0 {vctrl:.6f}",
        "Vfb enfbs 0 pwl(0 0 0.5n 0 0.55n {vdd})", "Rfb enfbs en_fb 1k",
    ]
    for node, items in (kicks or {}).items():
        points = ["0 0"]
        for t, q in items:
            width = 10e-12
            peak = 2 * q / width
            points += [f"{t - width / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + width / 2:.6e} 0"]
        deck.append(f"Ikick_{node} 0 {node} pwl({' '.join(points)})")
    out = os.path.join(run_dir, f"{tag}.txt")
    vectors = " ".join(f"v({n})" for n in save) + " i(vload)"
    deck += [
        TRAN_OPTIONS,
        f".tran 1p {tstop:.6e} 0 {tmax:.3e}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"save {vectors}", "run", f"wrdata {out} {vectors}", "quit", ".endc", ".end",
    ]
    path = os.path.join(run_dir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    run(path, os.path.join(run_dir, f"{tag}.log"))
    return out


def gate_noise(run_dir, tag, gates, bias, band, devices=None):
    """.noise of each listed gate with every pin held at each bias point.

    gates: (instance, cell, nodes) as ring() lists them; bias: list of dicts node -> voltage;
    band: (first, last, points a decade).
    The output is the current into the held output pin, sensed by a noiseless H source, so the
    spectra are current densities (A/sqrt(Hz)). With devices None, one bias point is run and the
    device vector names are returned; else devices maps instance -> vector names to write, and
    the files are <tag>_<point>_<instance>.txt."""
    deck = header(f"Gate noise {tag}")
    for inst, cell, nodes in gates:
        pins = []
        for k, n in enumerate(nodes):
            if n == "0":
                pins.append("0")
                continue
            pin = f"{inst}_p{k}"
            deck.append(f"V{pin} {pin} 0 0")
            pins.append(pin)
        deck.append(f"X{inst} {' '.join(pins)} {cell}")
        deck.append(f"H{inst} hs_{inst} 0 V{inst}_p{len(nodes) - 1} 1")
    fstart, fstop, per_decade = band
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "set numdgt=10"]
    runs = bias if devices is not None else bias[:1]
    files = {}
    for k, point in enumerate(runs):
        for inst, cell, nodes in gates:
            for j, n in enumerate(nodes):
                if n != "0":
                    control.append(f"alter V{inst}_p{j} dc = {point[n]:.6f}")
        for inst, cell, nodes in gates:
            # the input source only names the analysis: the output density is what is kept
            first = next(j for j, n in enumerate(nodes) if n != "0")
            control.append(f"alter V{inst}_p{first} ac = 1")
            control.append(f"noise v(hs_{inst}) V{inst}_p{first} dec {per_decade} {fstart:g} {fstop:g} 1")
            control.append("setplot previous")
            if devices is None:
                control.append("display")
            else:
                out = os.path.join(run_dir, f"{tag}_{k}_{inst}.txt")
                files[(k, inst)] = out
                names = " ".join(devices[inst]) if devices[inst] else "onoise_spectrum"
                control.append(f"wrdata {out} onoise_spectrum {names}")
            control.append("destroy all")
            control.append(f"alter V{inst}_p{first} ac = 0")
    control += ["quit", ".endc", ".end"]
    path = os.path.join(run_dir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck + control) + "\n")
    text = run(path, os.path.join(run_dir, f"{tag}.log"))
    if devices is not None:
        return files
    names = {}
    for inst, cell, nodes in gates:
        found = re.findall(rf"(onoise\.m\.x{re.escape(inst)}\.[\w.]+?)(?:\.1overf)?:", text)
        names[inst] = sorted(set(found))
    return names


def supply_noise(run_dir, tag, vctrl, iload, band):
    """.noise of vreg from the regulator and bias, the ring replaced by its mean current.

    vctrl is held by the bench (its own noise is the pump's, counted apart). Returns the path of
    the wrdata file of frequency and vreg's density (V/sqrt(Hz))."""
    fstart, fstop, per_decade = band
    out = os.path.join(run_dir, f"{tag}.txt")
    deck = header(f"Supply noise {tag}") + [
        "Vdd vdd 0 {vdd}",
        "Ven ens 0 {vdd}", "Ren ens en 1k",
        instance("bias", {"vss": "0"}),
        instance("reg", {"vss": "0"}),
        f"Vc vctrl 0 {vctrl:.6f} ac 1",
        f"Iring vreg 0 {iload:.6e}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"noise v(vreg) vc dec {per_decade} {fstart:g} {fstop:g}", "setplot previous",
        f"wrdata {out} onoise_spectrum", "quit", ".endc", ".end",
    ]
    path = os.path.join(run_dir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    run(path, os.path.join(run_dir, f"{tag}.log"))
    return out


def pump_noise(run_dir, tag, vctrl, code, band):
    """.noise of the pump's output current with up and dn both on, vctrl held at lock.

    The bias block feeds the pump as in the IP. Returns the path of the wrdata file of frequency
    and the current density into vctrl (A/sqrt(Hz)) and the pump's net current (A)."""
    fstart, fstop, per_decade = band
    out = os.path.join(run_dir, f"{tag}.txt")
    deck = header(f"Pump noise {tag}") + [
        "Vdd vdd 0 {vdd}",
        "Ven ens 0 {vdd}", "Ren ens en 1k",
        instance("bias", {"vss": "0"}),
        "Vup up 0 {vdd}", "Vdn dn 0 {vdd}",
    ]
    for k in range(5):
        deck.append(f"Vicp{k} icp{k} 0 {{{code >> k & 1}*vdd}}")
    deck += [
        instance("cp", {"vss": "0", "vctrl": "vpump"}),
        f"Vc vctrl 0 {vctrl:.6f} ac 1",
        "Vsense vpump vctrl 0",
        "Hsense hs 0 Vsense 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        "op", "let inet = i(vsense)", "echo \"pump_net_a = $&inet\"",
        f"noise v(hs) vc dec {per_decade} {fstart:g} {fstop:g}", "setplot previous",
        f"wrdata {out} onoise_spectrum", "quit", ".endc", ".end",
    ]
    path = os.path.join(run_dir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    text = run(path, os.path.join(run_dir, f"{tag}.log"))
    found = re.findall(r"pump_net_a = (\S+)", text)
    if not found:
        raise DeckError(f"pump operating point not printed; see {tag}.log")
    return out, float(found[-1])
