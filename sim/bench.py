"""Command bench of signoff: `blocks` measures the leaf blocks, `loop` the two lock runs of each mode."""

import sys
import traceback

from sim import spice


def oscillator_and_pump(folder, measured):
    """Oscillator figures, then the reference spur with the largest gain of any measured band."""
    from sim import osc, pump
    found = osc.figures(folder / "oscillator")
    gains = [value for key, value in found.items() if key.endswith("_kvco_hz_v")]
    if not gains:
        raise spice.SimulationError("the oscillator figures hold no band gain")
    found["spur_kvco_hz_v"] = max(gains)
    found.update(pump.figures(folder / "pump", kvco_hz_per_v=max(gains)))
    return found


def dividers(folder, measured):
    """Divider chain at each mode's target, and at the oscillator's measured top plus 5 %."""
    from sim import dividers
    missing = [f"{mode}_fmax_ghz" for mode in ("lo", "hi") if f"{mode}_fmax_ghz" not in measured]
    if missing:
        raise spice.SimulationError(f"the dividers need the oscillator's {' and '.join(missing)}")
    tops = {mode: 1e9 * measured[f"{mode}_fmax_ghz"] for mode in ("lo", "hi")}
    return dividers.figures(folder / "dividers", tops_hz=tops)


def fitted_loop(folder, measured):
    """Oscillator fit at this corner, then the settling and ten-cycle runs of both modes."""
    from sim import fit, loop
    fitted = fit.fit(folder / "fit")
    fit.save(fitted, folder / "fit.json")
    found = {}
    for figures in loop.both_modes(folder / "loop", fitted).values():
        found.update(figures)
    if found.get("lo_power_mw") and found.get("hi_power_mw"):
        found["lo_hi_power_ratio"] = found["lo_power_mw"] / found["hi_power_mw"]
    return found


PARTS = {"blocks": [oscillator_and_pump, dividers], "loop": [fitted_loop]}


def main(argv):
    if len(argv) != 2 or argv[1] not in PARTS:
        print("usage: python3 -m sim.bench blocks|loop", file=sys.stderr)
        return 2
    folder = spice.workdir()
    failed = []
    measured = {}
    for part in PARTS[argv[1]]:
        try:
            found = part(folder, measured)
        except Exception:
            traceback.print_exc()
            failed.append(part.__name__)
            continue
        measured.update(found)
        for key, value in found.items():
            print(f"{key} = {value:.6g}", flush=True)
    if failed:
        print(f"failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
