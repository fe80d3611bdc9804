#!/usr/bin/env python3
# Failures of the controller's self-checking bench around the model (tb/logic_tb.sv),
# from its log: every check that failed, listed as a known miss or not.
#
#   logic_count.py LOG
#
# Prints failures (all failed checks), unlisted_failures, listed_misses and passed, then
# the name of each failed check. A log without the bench's summary line, or whose FAIL and
# MISS lines disagree with it, fails.

import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
LISTED = re.compile(r"^(\d+) listed misses$")
FAIL = re.compile(r"^FAIL (\S+?):")
MISS = re.compile(r"^MISS (\S+) \(listed\):")


class CountError(Exception):
    pass


def count(text):
    """passed, the unlisted and the listed failed checks' names from a logic_tb log."""
    summary = [SUMMARY.match(line) for line in text.splitlines() if SUMMARY.match(line)]
    if len(summary) != 1:
        raise CountError(f"expected one 'N passed, M failed' line, found {len(summary)}")
    passed, failed = int(summary[0].group(1)), int(summary[0].group(2))
    listed_lines = [LISTED.match(line) for line in text.splitlines() if LISTED.match(line)]
    listed = int(listed_lines[0].group(1)) if listed_lines else 0
    failures = [m.group(1) for m in map(FAIL.match, text.splitlines()) if m]
    misses = [m.group(1) for m in map(MISS.match, text.splitlines()) if m]
    if len(failures) != failed:
        raise CountError(f"{len(failures)} FAIL lines against {failed} failed in the summary")
    if len(misses) != listed:
        raise CountError(f"{len(misses)} MISS lines against {listed} listed misses in the summary")
    if passed + failed + listed == 0:
        raise CountError("no check ran")
    return passed, failures, misses


def main(argv):
    if len(argv) != 1:
        print("usage: logic_count.py LOG", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_file():
        print(f"logic_count: no log {path}", file=sys.stderr)
        return 1
    try:
        passed, failures, misses = count(path.read_text(errors="replace"))
    except CountError as error:
        print(f"logic_count: {path}: {error}", file=sys.stderr)
        return 1
    print(f"failures = {len(failures) + len(misses)}")
    print(f"unlisted_failures = {len(failures)}")
    print(f"listed_misses = {len(misses)}")
    print(f"passed = {passed}")
    for name in failures:
        print(f"failed: {name}")
    for name in misses:
        print(f"failed: {name} (listed in tests/cases/logic_known_misses.txt)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
