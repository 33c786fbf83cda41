"""Merge parallel transistors of an extracted netlist into one instance each, counted by m.

Magic lists every finger of a drawn transistor as its own device, so the bank's extraction holds
150 transistors where the schematic has one mode switch, and every oscillator run pays for each.
Fingers that share their nets, size and junction areas are exactly parallel, so one instance with m
equal to their count simulates the same. Everything else, the capacitors above all, is copied as it is.

Run: python3 layout/merge_parallel.py build/extracted/bank.spice build/bank/bank.spice
"""
import sys
from collections import OrderedDict

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def device(line):
    """Key and parameters of a transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MODELS:
        return None
    drain, gate, source, bulk, model = fields[1:6]
    params = dict(field.split("=", 1) for field in fields[6:])
    if "m" in params:
        return None
    ends = sorted([(drain, params.get("ad", ""), params.get("pd", "")),
                   (source, params.get("as", ""), params.get("ps", ""))])
    rest = tuple(sorted((name, value) for name, value in params.items() if name not in ("ad", "pd", "as", "ps")))
    return (gate, bulk, model, tuple(ends), rest)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        key = device(line)
        if key is None:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = [line.split()[0], 0]
            out.append(key)
        groups[key][1] += 1
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        name, count = groups[item]
        gate, bulk, model, ends, rest = item
        (drain, ad, pd), (source, area, perimeter) = ends
        junctions = {"ad": ad, "pd": pd, "as": area, "ps": perimeter}
        params = [f"{k}={v}" for k, v in junctions.items() if v] + [f"{k}={v}" for k, v in rest]
        text.append(" ".join([name, drain, gate, source, bulk, model] + params + [f"m={count}"]))
    return text


def main(source, target):
    with open(source) as handle:
        lines = handle.read().split("\n")
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged))
    print(f"{target}: {sum(device(line) is not None for line in lines)} transistors as "
          f"{sum(1 for line in merged if line.split()[-1:] and line.split()[-1].startswith('m='))} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    main(*sys.argv[1:])
