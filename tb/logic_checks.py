"""Check lines of the logic's benches: 'check NAME pass|FAIL detail' and a closing
'BENCH done checks=N failures=M' line that must agree with them."""
import re

CHECK = re.compile(r"check (\w+) (pass|FAIL)(?:\s|$)")
DONE = re.compile(r"(\w+) done checks=(\d+) failures=(\d+)")


class BenchIncomplete(ValueError):
    """The bench's output cannot be counted: no closing line, a garbled check, a mismatch."""


def parse(text, bench):
    """[(name, passed)] of one bench's output; raises BenchIncomplete."""
    results = []
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        if "check " in line:
            found = CHECK.search(line)
            if not found:
                raise BenchIncomplete("%s line %d: unreadable check: %r" % (bench, number, line))
            results.append((found.group(1), found.group(2) == "pass"))
        closing = DONE.search(line)
        if closing and closing.group(1) == bench:
            done = (int(closing.group(2)), int(closing.group(3)))
    if done is None:
        raise BenchIncomplete("%s: no closing line, the run did not finish" % bench)
    if not results:
        raise BenchIncomplete("%s: no checks" % bench)
    failed = tally(results)[1]
    if done != (len(results), failed):
        raise BenchIncomplete("%s: closing line says %d checks, %d failures; %d and %d printed"
                              % (bench, done[0], done[1], len(results), failed))
    return results


def tally(results):
    """(checks, failures) of one bench's [(name, passed)]."""
    return len(results), sum(1 for _, ok in results if not ok)


def figures(parts):
    """The bench's figure lines from each run's (checks, failures); a run that could not be
    counted (None) or a garbled count voids them."""
    if not parts:
        raise BenchIncomplete("no runs")
    checks = failures = 0
    for k, part in enumerate(parts):
        if part is None:
            raise BenchIncomplete("run %d did not finish, so its checks cannot be counted" % k)
        ran, failed = part
        for value in (ran, failed):
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise BenchIncomplete("run %d: %r is not a count" % (k, value))
        if failed > ran or ran == 0:
            raise BenchIncomplete("run %d: %d failures of %d checks" % (k, failed, ran))
        checks += ran
        failures += failed
    return ["checks = %d" % checks, "failures = %d" % failures]
