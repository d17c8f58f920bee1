"""Detector into pump: offset and dead zone from the bench's windows"""

import math
import os
import sys


def read_points(path):
    """Errors (ps) and net charges (fC), one window a line, sorted by error."""
    points = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected an error and a charge, got {line.strip()!r}")
            try:
                error, charge = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(error) and math.isfinite(charge)):
                raise ValueError(f"{path}:{number}: not finite: {line.strip()!r}")
            points.append((error, charge))
    if len(points) < 4:
        raise ValueError(f"{path}: {len(points)} windows, at least 4 are needed")
    points.sort()
    errors = [p[0] for p in points]
    if any(b <= a for a, b in zip(errors, errors[1:])):
        raise ValueError(f"{path}: two windows at the same error")
    return errors, [p[1] for p in points]


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    mx = sum(xs) / len(xs)
    my = sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


def intercept(a, b):
    """Error at which the line through points a and b carries no charge."""
    (ea, qa), (eb, qb) = a, b
    if qa == qb:
        raise ValueError("two windows with equal charge on one side: no crossing")
    return ea - qa * (eb - ea) / (qb - qa)


def offset_and_dead_zone(errors, charges, floor_ps=1.0):
    """Offset (ps): the error at zero net charge. Dead zone (ps): the span between the zero
    crossings of the two sides, each taken from its two windows nearest to zero charge. Gain
    (fC/ps): the least-squares slope of net charge against error, negative when UP and DN are
    swapped; the crossings are taken on the charge times the gain's sign."""
    gain = slope(errors, charges)
    if gain == 0:
        raise ValueError("net charge does not change with the error")
    sign = 1.0 if gain > 0 else -1.0
    floor = abs(gain) * floor_ps
    up = [(e, sign * q) for e, q in zip(errors, charges) if sign * q > floor]
    down = [(e, sign * q) for e, q in zip(errors, charges) if sign * q < -floor]
    if len(up) < 2 or len(down) < 2:
        raise ValueError(f"the sweep needs two windows of net UP and two of net DN, got {len(up)} and "
                         f"{len(down)} (the crossing lies outside the swept errors)")
    if max(e for e, _ in down) > min(e for e, _ in up):
        raise ValueError("net UP and net DN windows interleave: the charge is not monotonic in the error")
    rising = intercept(up[0], up[1])
    falling = intercept(down[-1], down[-2])
    return (rising + falling) / 2, max(0.0, rising - falling), gain


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "pdcp_points.txt")
    print(f"pdcp: reading {path}")
    errors, charges = read_points(path)
    print(f"pdcp: {len(errors)} windows from {errors[0]:.1f} to {errors[-1]:.1f} ps")

    # print the gain before the crossings, so that a swapped pair still shows
    gain = slope(errors, charges)
    print(f"gain_ua = {gain * 1e3:.2f}", flush=True)
    if gain < 0:
        print("pdcp: net charge falls as the error grows: UP and DN are swapped")

    offset, dead_zone, _ = offset_and_dead_zone(errors, charges)
    print(f"offset_ps = {offset:.2f}")
    print(f"dead_zone_ps = {dead_zone:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as failure:
        print(f"pdcp: {failure}", file=sys.stderr)
        sys.exit(1)
