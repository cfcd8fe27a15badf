#!/usr/bin/env python3
# ==============================================================================
# frontend_tables.py   front-end tables for the search bench
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from miktune.frontend import derive, parse_log, write_table  # noqa: E402
from miktune.waveform import MeasureError  # noqa: E402

CONFIG = "signoff/frontend/frontend.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCE = "extracted core (drawn cells extracted, the rest schematic)"


def run_corner(corner, runs):
    out = runs / corner
    command = ["signoff", "sim", CONFIG, "curves", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim failed at {corner} (exit {result.returncode})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "frontend")
    parser.add_argument("--parse-only", action="store_true",
                        help="read the runs already under --runs")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    args = parser.parse_args()

    try:
        for corner in args.corner:
            if not args.parse_only:
                run_corner(corner, args.runs)
            log = args.runs / corner / "spec" / "curves" / corner / "run.log"
            if not log.is_file():
                raise MeasureError(f"{log}: no run log")
            derived = derive(parse_log(log.read_text()))
            path = args.out / f"frontend_{corner}.txt"
            write_table(path, corner, derived, SOURCE)
            print(f"{path}: threshold code {derived['osc_code']} at tune {derived['tune_ref']}")
    except MeasureError as error:
        print(f"frontend_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
