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

from miktune.frontend import derive, parse_log, waveforms, write_table  # noqa: E402
from miktune.waveform import MeasureError  # noqa: E402

CONFIG = "signoff/frontend/frontend.toml"
BENCHES = ("curves", "conversion")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCE = "extracted core (drawn cells extracted, the rest schematic)"


def run_corners(corners, runs, jobs):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(runs)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim failed (exit {result.returncode})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "frontend")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--parse-only", action="store_true",
                        help="read the runs already under --runs")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    args = parser.parse_args()

    try:
        if not args.parse_only:
            run_corners(args.corner, args.runs, args.jobs)
        for corner in args.corner:
            curves_dir = args.runs / "spec" / "curves" / corner
            log = curves_dir / "run.log"
            if not log.is_file():
                raise MeasureError(f"{log}: no run log")
            curves = parse_log(log.read_text())
            waves = waveforms(curves_dir, args.runs / "spec" / "conversion" / corner,
                              curves["tone_hz"])
            derived = derive(curves, waves)
            path = args.out / f"frontend_{corner}.txt"
            write_table(path, corner, derived, SOURCE)
            print(f"{path}: threshold code {derived['osc_code']} at tune {derived['tune_ref']}")
    except MeasureError as error:
        print(f"frontend_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
