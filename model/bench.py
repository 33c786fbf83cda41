"""Command bench of signoff: `blocks` measures the leaf blocks, `loop` adds both loop runs."""

import sys
import traceback

from model import spice


def block_parts():
    from model import dividers, osc, pump
    return [("oscillator", osc.figures), ("dividers", dividers.figures), ("pump", pump.figures)]


def measure(parts, folder):
    """Run each part, print its figures as they come, and name every part that failed."""
    figures, failed = {}, []
    for name, function in parts:
        try:
            found = function(folder / name)
        except Exception:
            traceback.print_exc()
            failed.append(name)
            continue
        for key, value in found.items():
            print(f"{key} = {value:.6g}", flush=True)
        figures.update(found)
    return figures, failed


def loop_parts():
    from model import loop

    def one_mode(mode):
        return lambda folder: loop.figures(folder, mode)

    return [("loop_lo", one_mode("lo")), ("loop_hi", one_mode("hi"))]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        print("usage: python3 -m model.bench blocks|loop", file=sys.stderr)
        return 2
    folder = spice.workdir()
    print(f"corner = {spice.corner_name()}")
    figures, failed = measure(block_parts(), folder)
    if argv[1] == "loop":
        found, missed = measure(loop_parts(), folder)
        figures.update(found)
        failed += missed
        if "lo_power_mw" in figures and "hi_power_mw" in figures:
            print(f"lo_hi_power_ratio = {figures['lo_power_mw'] / figures['hi_power_mw']:.4g}")
    if failed:
        print(f"failed parts: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
