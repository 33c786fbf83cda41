"""Loop bandwidth and phase margin of the model at the corner, from a short band fit."""

import sys
import tomllib

from sim import model, osc, spice

# Three bands a mode, on both sides of the carry into bit 4, cover the codes that the
# calibration picks at tt (11 and 15 in the blocks bench's fit). The model interpolates the
# others across code.
CODES = (8, 15, 16)
# The faults check runs this once the benches are done, on an otherwise idle machine.
WORKERS = 6
ROWS = ("bandwidth_low", "bandwidth_high", "phase_margin_low", "phase_margin_high")


def fit_jobs():
    return [osc.osc_job(mode, code, vtune) for mode in osc.MODES for code in CODES for vtune in osc.TUNE]


def short_fit(results):
    """A fit result of sim.fit's form, holding only the measured bands."""
    modes = {}
    for mode in osc.MODES:
        table = osc.band_table(results, mode, CODES)
        modes[mode] = {"bands": {str(code): {"vtune": [s[0] for s in samples], "f_hz": [s[1] for s in samples]}
                                 for code, samples in table.items()}}
    return {"corner": spice.corner_name(), "levels": "schematic", "modes": modes}


def rows(path=spice.LIMITS, names=ROWS):
    """The named rows of the locked limits, as (name, figure, min, max)."""
    with open(path, "rb") as handle:
        table = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    missing = [name for name in names if name not in table]
    if missing:
        raise KeyError(f"{path} has no row {', '.join(missing)}")
    return [(name, table[name]["figure"].split(".", 1)[1], table[name].get("min"), table[name].get("max"))
            for name in names]


def run_job(job):
    kind, argument = job
    if kind == "osc":
        return osc.run_job(argument)
    if kind == "pump":
        return model.pump_figures_at(argument)
    return model.bench_job((kind, argument))


def main():
    folder = spice.workdir() / "margin"

    # The detector bench runs for over three minutes, longer than all the band runs together,
    # so it starts first beside them.
    bands = fit_jobs()
    for job in bands:
        job["folder"] = str(folder / "bands")
    jobs = [("detector", folder / "model" / "detector")] + [("osc", job) for job in bands] \
        + [(name, folder / "model" / name) for name in model.BLOCK_BENCHES if name != "detector"] \
        + [("pump", folder / "pump")]
    results = dict(zip([job["name"] if kind == "osc" else kind for kind, job in jobs],
                       spice.parallel(run_job, jobs, count=WORKERS)))

    benches = model.block_figures(results)
    params = model.parameters(folder / "model", short_fit(results), results["pump"], benches=benches)
    found = model.figures(folder / "model", params, with_logic=False)
    print(f"corner = {spice.corner_name()}")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    missed = spice.row_misses(found, rows())
    if missed:
        print(f"model rows missed at {spice.corner_name()}: {', '.join(missed)}")
        return 1
    print(f"model rows met at {spice.corner_name()}: {', '.join(ROWS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
