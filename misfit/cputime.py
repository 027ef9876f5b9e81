# ------------------------------------------------------------------------------
# cputime.py    CPU time per bench run from a signoff folder
# ------------------------------------------------------------------------------
"""Prints a Markdown table of the time that each ngspice run of a signoff run took.

Each run is one ngspice process on one thread, so the time from its deck (run.sp,
written just before ngspice starts) to its last log line is its CPU time, as long
as the machine had a core for every run. A command bench is timed alike, from its
command line (command.log.cmd) to its log.
"""

import statistics
import sys
from pathlib import Path


def runs(folder):
    """{bench: [seconds]} of every run under folder/spec."""
    found = {}
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        for deck in sorted(Path(folder, "spec").glob(f"*/*/{start}")):
            log = deck.with_name(end)
            if log.is_file():
                found.setdefault(deck.parent.parent.name, []).append(log.stat().st_mtime - deck.stat().st_mtime)
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m misfit.cputime BUILD/signoff/NAME", file=sys.stderr)
        return 2
    found = runs(argv[0])
    if not found:
        print(f"no runs under {argv[0]}/spec", file=sys.stderr)
        return 1
    print("| Bench | Runs | Median (s) | Longest (s) | Total (min) |")
    print("|---|---|---|---|---|")
    for bench, seconds in sorted(found.items(), key=lambda item: -sum(item[1])):
        print(f"| {bench} | {len(seconds)} | {statistics.median(seconds):.0f} | {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")
    total = sum(sum(seconds) for seconds in found.values())
    print(f"| all | {sum(map(len, found.values()))} | | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
