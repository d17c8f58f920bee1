"""Readers of the logic flow's reports."""
import math
import os
import re

# Slack beyond this is OpenSTA's infinity: no constrained path ends there
UNCONSTRAINED_NS = 1e6

SLACK = re.compile(r"^(setup|hold)_slack (\S+) (\S+)$")
COUNT = re.compile(r"^(antenna_nets|unrouted_nets) (\d+)$")

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^(srcs:.*|comment:.*|bbox = \(.*\) - \(.*\) on Layer \S+)$")

DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-cell_check", "-net_delay", "-data", "-clock",
                "-rise", "-fall"}
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("data", "clock")
DERATE_EDGES = ("rise", "fall")


class ReportError(Exception):
    pass


def read(path):
    """Text of a report the flow must have written."""
    if not os.path.isfile(path):
        raise ReportError("no report %s" % path)
    with open(path, errors="replace") as f:
        return f.read()


def corner_report(text):
    """Slack by check and corner, antenna nets and unrouted nets from 6_corners.rpt."""
    slack = {"setup": {}, "hold": {}}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = SLACK.match(line)
        if match:
            check, corner, value = match.groups()
            try:
                value = float(value)
            except ValueError:
                raise ReportError("line %d: slack %r is not a number" % (number, value))
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise ReportError("line %d: no constrained %s path at %s" % (number, check, corner))
            if corner in slack[check]:
                raise ReportError("line %d: %s slack at %s given twice" % (number, check, corner))
            slack[check][corner] = value
            continue
        match = COUNT.match(line)
        if match:
            name, value = match.groups()
            if name in counts:
                raise ReportError("line %d: %s given twice" % (number, name))
            counts[name] = int(value)
            continue
        raise ReportError("line %d not understood: %r" % (number, line))
    for name in ("antenna_nets", "unrouted_nets"):
        if name not in counts:
            raise ReportError("no %s line" % name)
    return slack, counts


def worst_slack(by_corner, corners):
    """Least slack over the named corners, each of which must be there."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise ReportError("no slack at %s" % ", ".join(missing))
    return min(by_corner[corner] for corner in corners)


def drc_count(text):
    """Violations left in the detailed router's report (5_route_drc.rpt); empty means none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if DRC_TYPE.match(line):
            count += 1
        elif count and DRC_DETAIL.match(line):
            continue
        else:
            raise ReportError("line %d not understood: %r" % (number, line))
    return count


def derate_line(tokens, number):
    """(flags, factor, objects) of one set_timing_derate command."""
    flags = set()
    factor = None
    objects = []
    for token in tokens:
        if factor is not None:
            objects.append(token)
        elif token in DERATE_FLAGS:
            flags.add(token[1:])
        else:
            try:
                factor = float(token)
            except ValueError:
                raise ReportError("line %d: %r in set_timing_derate" % (number, token))
    if factor is None or not math.isfinite(factor):
        raise ReportError("line %d: set_timing_derate without a factor" % number)
    if len(flags & {"early", "late"}) != 1:
        raise ReportError("line %d: set_timing_derate needs one of -early and -late" % number)
    return flags, factor, objects


def derate_pct(sdc):
    """Least derate in percent over cell and net delays, data and clock paths, both edges, early
    and late, from an SDC written by OpenSTA; a class that no command covers has none."""
    classes = {}
    specific = []
    for number, line in enumerate(sdc.splitlines(), 1):
        tokens = line.split()
        if tokens[:1] == ["unset_timing_derate"]:
            classes.clear()
            specific.clear()
            continue
        if tokens[:1] != ["set_timing_derate"]:
            continue
        flags, factor, objects = derate_line(tokens[1:], number)
        early = "early" in flags
        percent = (1.0 - factor if early else factor - 1.0) * 100.0
        if objects:
            specific.append(percent)
            continue
        types = [t for t in DERATE_TYPES if t in flags] or list(DERATE_TYPES)
        if "cell_check" in flags and not flags & set(DERATE_TYPES):
            types = []
        paths = [p for p in DERATE_PATHS if p in flags] or list(DERATE_PATHS)
        edges = [e for e in DERATE_EDGES if e in flags] or list(DERATE_EDGES)
        for kind in types:
            for path in paths:
                for edge in edges:
                    classes[(kind, path, edge, early)] = percent
    every = [classes.get((kind, path, edge, early), 0.0)
             for kind in DERATE_TYPES for path in DERATE_PATHS for edge in DERATE_EDGES
             for early in (True, False)]
    return round(min(every + specific), 4)


def figures(slack, counts, drc, derate, corners):
    """The bench's figure lines: worst slack over the corners, derate, and every violation."""
    violations = drc + counts["antenna_nets"] + counts["unrouted_nets"]
    return ["setup_slack_ns = %.4f" % worst_slack(slack["setup"], corners),
            "hold_slack_ns = %.4f" % worst_slack(slack["hold"], corners),
            "derate_pct = %g" % derate,
            "violations = %d" % violations]
