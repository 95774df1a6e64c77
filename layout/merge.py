#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge.py    Parallel fingers of the extracted tia1 joined per device
# ------------------------------------------------------------------------------
# Magic extracts every finger as a device of its own, about 2,100 in tia1,
# which makes the channel benches run for half an hour. Fingers that share
# their nets, model and length become one device of the summed width with one
# finger each, and parallel resistor units one device with m. Every capacitor
# and every other line is kept as extracted.

import re
import sys
from collections import OrderedDict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+0-9.eE]+)(meg|[tgkmunpf])?$", re.IGNORECASE)
AREAS = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def merge(lines, cell):
    out, groups, inside, seen = [], OrderedDict(), False, False
    for line in lines:
        if re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE):
            inside, seen = True, True
            out.append(line)
            continue
        if inside and line.lower().startswith(".ends"):
            out.extend(joined(groups))
            groups.clear()
            inside = False
            out.append(line)
            continue
        if inside and line[:1] in "Xx":
            tokens = line.split()
            models = [i for i, t in enumerate(tokens) if t.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise ValueError(f"no single model on: {line}")
            where = models[0]
            model = tokens[where]
            params = dict(t.split("=", 1) for t in tokens[where + 1:] if "=" in t)
            if "fet" in model:
                if where != 5:
                    raise ValueError(f"a transistor needs four nets: {line}")
                drain, gate, source, bulk = tokens[1:5]
                ends = tuple(sorted((drain, source)))
                groups.setdefault(("mos", ends, gate, bulk, model, params["l"]), []).append(params)
                continue
            if "res" in model and where == 4:
                ends = tuple(sorted(tokens[1:3]))
                sizes = tuple(sorted((k, v) for k, v in params.items() if k != "m"))
                key = ("res", ends, tokens[3], model, sizes)
                groups.setdefault(key, []).append(params)
                continue
        out.append(line)
    if not seen:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return out


def joined(groups):
    lines = []
    for index, (key, items) in enumerate(groups.items()):
        if key[0] == "mos":
            _, (drain, source), gate, bulk, model, length = key
            total = {name: sum(value(p.get(name, "0")) for p in items) for name in AREAS}
            sizes = " ".join(f"{name}={total[name]:.6g}" for name in AREAS[1:])
            lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} l={length} "
                         f"w={total['w']:.6g} nf={len(items)} {sizes}")
        else:
            _, (first, second), body, model, sizes = key
            copies = sum(int(value(p.get("m", "1"))) for p in items)
            sizes = " ".join(f"{name}={size}" for name, size in sizes)
            lines.append(f"XR{index} {first} {second} {body} {model} {sizes} m={copies}")
    return lines


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge.py EXTRACTED OUT CELL")
    with open(sys.argv[1]) as handle:
        lines = handle.read().split("\n")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merge(lines, sys.argv[3])))


if __name__ == "__main__":
    main()
