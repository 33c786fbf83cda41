"""Command bench of signoff: `blocks` measures the leaf blocks, `loop` the two lock runs of each mode."""

import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor

from sim import spice
from sim.modes import MODES


def oscillator_pump_and_model(folder, measured):
    """Oscillator figures, the reference spur with the largest gain of any measured band, then
    the loop model fitted to these benches: bandwidth, phase margin and lock time."""
    from sim import fit, model, osc, pump

    # At normal priority beside the loop bench's runs these runs waited for a core for over half
    # an hour, so they are raised too, below the loop bench's chain.
    spice.hurry(10)
    count = max(2, os.cpu_count() // 2)
    with ThreadPoolExecutor(max_workers=1) as pool:
        benches = pool.submit(model.block_benches, folder / "model")
        runs = osc.measure(folder / "oscillator", osc.all_jobs(), count=count)
        fitted = fit.fit(folder / "fit", coarse=runs, count=count)
        found = osc.figures(folder / "oscillator", runs)
        gains = [value for key, value in found.items() if key.endswith("_kvco_hz_v")]
        if not gains:
            raise spice.SimulationError("the oscillator figures hold no band gain")
        found["spur_kvco_hz_v"] = max(gains)
        pumped = pump.figures(folder / "pump", kvco_hz_per_v=max(gains))
        found.update(pumped)
        benches = benches.result()

    thresholds = (benches["vtmon"]["vtmon_lo_v"], benches["vtmon"]["vtmon_hi_v"])
    jobs = [job for mode in MODES for job in osc.window_jobs(mode, thresholds)]
    windows = osc.measure(folder / "window", jobs, count=count)
    for mode in MODES:
        share, upper, _ = osc.window_overlap(windows, mode, thresholds)
        found[f"{mode}_window_overlap_pct"] = share
        found[f"{mode}_window_overlap_code"] = upper

    fit.save(fitted, folder / "fit.json")
    params = model.parameters(folder / "model", fitted, pumped, benches)
    found.update(model.figures(folder / "model", params))
    return found


def dividers(folder, measured):
    """Divider chain at each mode's target, and at the oscillator's measured top plus 5 %."""
    from sim import dividers
    missing = [f"{mode}_fmax_ghz" for mode in MODES if f"{mode}_fmax_ghz" not in measured]
    if missing:
        raise spice.SimulationError(f"the dividers need the oscillator's {' and '.join(missing)}")
    tops = {mode: 1e9 * measured[f"{mode}_fmax_ghz"] for mode in MODES}
    return dividers.figures(folder / "dividers", tops_hz=tops)


def fitted_loop(folder, measured):
    """Oscillator fit of the target bands at this corner, the codes that pll_ctrl stores around
    the model fitted to it, the settling and ten-cycle runs of both modes on those codes, and the
    model's deviation from both runs."""
    from sim import fit, loop, model

    # The fit, the calibration and the lock runs are the longest chain of the whole sign-off, so
    # they go ahead of every other bench's runs (raised by 10) and of the detector and pump samples
    # that signoff starts at the same time.
    spice.hurry(15)
    fitted, pumped, params, stored = loop.calibrated(folder, max(2, os.cpu_count() // 3))
    fit.save(fitted, folder / "fit.json")

    runs = loop.lock_runs(folder / "loop", list(MODES), loop.corner_blocks(pumped), fitted, stored)
    found = {}
    for mode, figures in runs.items():
        found.update(figures)
        found[f"{mode}_model_dev_pct"] = max(
            model.deviation(params, mode, loop.record(folder / "loop", mode, run),
                            folder / "model" / f"deviation_{mode}_{run}")
            for run in ("settle", "tencycle"))
    if found.get("lo_power_mw") and found.get("hi_power_mw"):
        found["lo_hi_power_ratio"] = found["lo_power_mw"] / found["hi_power_mw"]
    return found


PARTS = {"blocks": [oscillator_pump_and_model, dividers], "loop": [fitted_loop]}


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
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if failed:
        print(f"failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
