#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py   parallel fingers of an extracted cell merged
# ==============================================================================
"""Merges the finger-by-finger MOS devices of Magic's extraction.

Magic writes one device for each gate finger, so a 256-finger mirror is
256 PSP instances. Fingers with the same model, gate, bulk, length and
drain-source pair are one device: widths, areas and perimeters add, and
ng counts the fingers, so the kit's model sees the finger width it saw
before. Capacitors between the same two nets add. Nothing else changes.

Magic gives a shared diffusion to one finger and writes as=0 on the
others, which the kit's model replaces by its own estimate. A merged
device whose whole source area went to a neighbour keeps a source area
of 1e-24 m2, under anything drawn but over the model's zero test.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"_(n|p)mos", re.I)
SUM = ("w", "ng")
NO_AREA = 1e-24
SIDE = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    """SPICE number with its suffix."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * UNIT.get(m.group(2) or "", 1.0)


def lines_of(text):
    """Logical lines, continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def merge(text):
    """Merged netlist text and the counts before and after."""
    head, tail, devices, caps, other = [], [], OrderedDict(), OrderedDict(), []
    n_in = 0
    inside = False
    for line in lines_of(text):
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
            head.append(line)
            continue
        if low.startswith(".ends"):
            inside = False
            tail.append(line)
            continue
        if not inside or not line or line.startswith("*"):
            (head if not devices and not caps and not other else other).append(line)
            continue
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c" and len(words) == 4:
            n_in += 1
            key = tuple(sorted(words[1:3]))
            caps[key] = caps.get(key, 0.0) + value(words[3])
            continue
        params = OrderedDict()
        nodes = []
        for w in words[1:]:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = v
            else:
                nodes.append(w)
        model = nodes.pop() if nodes else ""
        if kind != "x" or not MOS.search(model) or len(nodes) != 4:
            other.append(line)
            continue
        n_in += 1
        if int(value(params.get("m", "1"))) != 1:
            raise ValueError(f"m other than 1 on {words[0]}")
        d, g, s, b = nodes
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUM and k not in SIDE))
        key = (model, g, b, tuple(sorted((d, s))), fixed)
        if key not in devices:
            devices[key] = {"d": d, "s": s, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        acc = devices[key]
        acc["w"] += value(params["w"])
        acc["ng"] += int(value(params.get("ng", "1")))
        same = d == acc["d"]
        for k, side in SIDE.items():
            if k in params:
                mine = k if same else k.replace(side, "s" if side == "d" else "d")
                acc[mine] += value(params[k])

    body = []
    for i, (key, acc) in enumerate(devices.items()):
        acc["as"] = acc["as"] or NO_AREA
        model, g, b, _, fixed = key
        extra = " ".join(f"{k}={v}" for k, v in fixed)
        body.append(f"XM{i} {acc['d']} {g} {acc['s']} {b} {model} w={acc['w']:.6g} ng={acc['ng']} "
                    f"ad={acc['ad']:.6g} pd={acc['pd']:.6g} as={acc['as']:.6g} ps={acc['ps']:.6g} {extra}".rstrip())
    for i, ((a, b), c) in enumerate(caps.items()):
        body.append(f"CM{i} {a} {b} {c:.6g}")
    n_out = len(devices) + len(caps) + sum(1 for l in other if l and not l.startswith("*"))
    n_in += sum(1 for l in other if l and not l.startswith("*"))
    return "\n".join(head + other + body + tail) + "\n", n_in, n_out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="+", help="Magic's extracted netlists")
    ap.add_argument("--out", required=True, help="folder for the merged netlists")
    args = ap.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.netlist:
        src = Path(name)
        if not src.is_file():
            sys.exit(f"merge_fingers: no netlist {src}")
        text, n_in, n_out = merge(src.read_text())
        if ".subckt" not in text.lower():
            sys.exit(f"merge_fingers: no subcircuit in {src}")
        banner = f"* generated by tools/merge_fingers.py from {src.name}, {n_in} elements merged to {n_out}\n"
        (out / src.name).write_text(banner + text)
        print(f"merge_fingers: {src.name} {n_in} -> {n_out}")


if __name__ == "__main__":
    main()
