# ==============================================================================
# bench_minutes.py   core-minutes of each bench in a sign-off run
# ==============================================================================
"""Core-minutes of each bench from the run folders of a sign-off run.

Each run folder (one corner or sample of one bench, holding run.log or
command.log) is timed from its first file to its last, since signoff
writes the deck before the run and the log as it ends. One ngspice run
holds one core."""

import argparse
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


class MinutesError(Exception):
    """A run folder tree that cannot be timed."""


def run_folders(spec):
    """Every folder under `spec` that holds a run's log."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MinutesError(f"{spec}: no such folder")
    folders = sorted({path.parent for name in LOGS for path in spec.rglob(name)})
    if not folders:
        raise MinutesError(f"{spec}: holds no run folder")
    return folders


def span_seconds(folder):
    """Seconds from the first file written in `folder` to the last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    return max(times) - min(times), min(times)


def bench_minutes(spec):
    """{bench: (runs, core-minutes, longest minutes, first start)} of a run."""
    spec = Path(spec)
    benches = {}
    for folder in run_folders(spec):
        bench = folder.relative_to(spec).parts[0]
        seconds, start = span_seconds(folder)
        runs, total, longest, first = benches.get(bench, (0, 0.0, 0.0, start))
        benches[bench] = (runs + 1, total + seconds / 60, max(longest, seconds / 60),
                          min(first, start))
    return benches


def table(spec):
    benches = bench_minutes(spec)
    origin = min(first for _, _, _, first in benches.values())
    lines = ["| Bench | Runs | Core-minutes | Longest run (min) | First start (min) |",
             "|---|---|---|---|---|"]
    order = sorted(benches, key=lambda name: -benches[name][1])
    for name in order:
        runs, total, longest, first = benches[name]
        lines.append(f"| {name} | {runs} | {total:.1f} | {longest:.1f} | {(first - origin) / 60:.1f} |")
    lines.append(f"| all | {sum(b[0] for b in benches.values())} | "
                 f"{sum(b[1] for b in benches.values()):.1f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/miktune/spec")
    args = parser.parse_args(argv)
    try:
        print(table(args.spec))
    except MinutesError as error:
        sys.exit(f"bench_minutes: {error}")


if __name__ == "__main__":
    main()
