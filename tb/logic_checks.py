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
    failed = sum(1 for _, ok in results if not ok)
    if done != (len(results), failed):
        raise BenchIncomplete("%s: closing line says %d checks, %d failures; %d and %d printed"
                              % (bench, done[0], done[1], len(results), failed))
    return results
