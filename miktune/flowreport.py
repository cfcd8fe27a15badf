# ==============================================================================
# flowreport.py   slack and violations of the routed search
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from miktune.waveform import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER = re.compile(r"^corner\s+(\w+)\s*$", re.M)
WORST = re.compile(rf"^worst slack (max|min)\s+(\S+)\s*$", re.M)
ANTENNA = re.compile(r"Found\s+(\d+)\s+net violations", re.M)
ROUTE_ITEM = re.compile(r"^\s*violation type:", re.M)


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    return path.read_text(errors="replace")


def parse_sta(text, source="sta log"):
    """Corner, setup slack, hold slack (ns) and antenna violations of one log."""
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise MeasureError(f"{source}: {len(corners)} corner lines, expected 1")
    slacks = {}
    for kind, value in WORST.findall(text):
        if kind in slacks:
            raise MeasureError(f"{source}: worst slack {kind} given twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise MeasureError(f"{source}: worst slack {kind} is {value!r}")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"{source}: no worst slack {kind}")
    antennas = ANTENNA.findall(text)
    if len(antennas) != 1:
        raise MeasureError(f"{source}: {len(antennas)} antenna summaries, expected 1")
    return corners[0], slacks["max"], slacks["min"], int(antennas[0])


def count_route(text):
    """Violations listed in the detailed router's DRC report."""
    return len(ROUTE_ITEM.findall(text))


def count_lyrdb(text, source="DRC report"):
    """Items of a KLayout report database, by rule."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise MeasureError(f"{source}: not a complete KLayout report database")
    items = re.findall(r"<item>.*?</item>", text, re.S)
    rules = {}
    for item in items:
        match = re.search(r"<category>'?([^<']*)'?</category>", item)
        if not match:
            raise MeasureError(f"{source}: an item without a rule")
        count = re.search(r"<multiplicity>(\d+)</multiplicity>", item)
        rules[match.group(1)] = rules.get(match.group(1), 0) + (int(count.group(1)) if count else 1)
    return rules


def summarise(sta_logs, route_report, drc_report, density_report=None):
    corners = [parse_sta(_read(path), str(path)) for path in sta_logs]
    names = [corner[0] for corner in corners]
    if sorted(names) != ["fast", "slow"]:
        raise MeasureError(f"corners {names}, expected slow and fast")
    setup = min(corner[1] for corner in corners)
    hold = min(corner[2] for corner in corners)
    antennas = max(corner[3] for corner in corners)
    route = count_route(_read(route_report))
    drc = sum(count_lyrdb(_read(drc_report), str(drc_report)).values())
    density = None
    if density_report is not None:
        density = count_lyrdb(_read(density_report), str(density_report))
    return {"corners": corners, "setup": setup, "hold": hold,
            "route": route, "drc": drc, "antennas": antennas, "density": density,
            "violations": route + drc + antennas}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flowreport")
    parser.add_argument("--sta", nargs=2, required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--density")
    args = parser.parse_args(argv)
    try:
        result = summarise(args.sta, args.route, args.drc, args.density)
    except MeasureError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for name, setup, hold, antennas in result["corners"]:
        print(f"{name}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"route violations {result['route']}, KLayout DRC {result['drc']}, "
          f"antenna {result['antennas']}")
    if result["density"] is not None:
        rules = ", ".join(sorted(result["density"])) or "none"
        print(f"note: density and fill rules not judged on the block, "
              f"{sum(result['density'].values())} items with them on ({rules})")
    print(f"setup_slack_ns = {result['setup']:.4f}")
    print(f"hold_slack_ns = {result['hold']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
