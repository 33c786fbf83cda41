"""Command bench of signoff: `blocks` measures the leaf blocks, `loop` the two lock runs of each mode."""

import sys
import traceback

from sim import spice


def oscillator_and_pump(folder):
    """Oscillator figures, then the reference spur with the largest gain of any measured band."""
    from sim import osc, pump
    found = osc.figures(folder / "oscillator")
    gains = [value for key, value in found.items() if key.endswith("_kvco_hz_v")]
    if not gains:
        raise spice.SimulationError("the oscillator figures hold no band gain")
    found["spur_kvco_hz_v"] = max(gains)
    found.update(pump.figures(folder / "pump", kvco_hz_per_v=max(gains)))
    return found


def dividers(folder):
    from sim import dividers
    return dividers.figures(folder / "dividers")


def fitted_loop(folder):
    """Oscillator fit at this corner, then the settling and ten-cycle runs of both modes."""
    from sim import fit, loop
    fit.path().unlink(missing_ok=True)
    fit.save(fit.fit(folder / "fit"))
    for mode in loop.MODES:
        if loop.oscillator(mode)["source"] != "fit":
            raise spice.SimulationError(f"the {mode} oscillator model is not fitted at this corner")
    found = {}
    for figures in loop.both_modes(folder / "loop").values():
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
    for part in PARTS[argv[1]]:
        try:
            found = part(folder)
        except Exception:
            traceback.print_exc()
            failed.append(part.__name__)
            continue
        for key, value in found.items():
            print(f"{key} = {value:.6g}", flush=True)
    if failed:
        print(f"failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
