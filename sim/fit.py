"""Oscillator gain per band and mode frequencies at one corner, written to build/fit/<corner>.json.

Keys: corner, levels, bands (whole or target), modes.<lo|hi>.{target_hz, bands.<code>.{vtune, f_hz,
f0_hz, kvco_hz_v}, code, settling_ratio, vtune_at_target, f0_hz, kvco_hz_v}, and fmin_hz, fmax_hz
in a whole fit."""

import json
import sys
from pathlib import Path

import numpy as np

from sim import osc, spice
from sim.modes import MODES

FINE_TUNE = (0.3, 0.45, 0.6, 0.75, 0.9)

# The swing and the AC-coupled bias nodes are still settling 3 ns after the kick, which reads
# about 0.07 % high in the high mode at tt. The fitted bands are measured later.
FINE_TIME = {"tmeas": "6n", "tstop": "7.4n"}

# The core's AC-coupled bias nodes and its tail mirror go on settling for tens of nanoseconds
# after the kick, and move the frequency by up to 0.2 % from 6 to 40 ns. One run per mode, at
# the middle chosen band and vtune 0.6, reads the settled frequency, and every band of the mode
# is scaled by its ratio to the same run read at 6 ns.
SETTLED_TIME = {"tmeas": "40n", "tstop": "41.4n"}
SETTLED_TUNE = 0.6
TARGET = {name: entry.target_hz for name, entry in MODES.items()}
NEIGHBOURS = 1
PROBE_CODES = (0, 16, 31)


def nearest_codes(table, target):
    """Codes around the one whose centre frequency, interpolated over code, is the target."""
    codes = np.array(sorted(table))
    centres = np.array([osc.band_fit(table[c])[0] for c in codes])
    guess = float(np.interp(target, centres[::-1], codes[::-1]))
    middle = int(round(guess))
    return [c for c in range(middle - NEIGHBOURS, middle + NEIGHBOURS + 1) if 0 <= c <= 31]


def vtune_at(samples, target):
    """vtune where a band's f(vtune) crosses the target, or None outside 0.3 to 0.9 V."""
    tunes = np.array([s[0] for s in samples])
    frequency = np.array([s[1] for s in samples])
    if not frequency.min() <= target <= frequency.max():
        return None
    order = np.argsort(frequency)
    return float(np.interp(target, frequency[order], tunes[order]))


def tune_for(frequency, target, low, high, points=801):
    """vtune where a band's frequency function first meets the target between low and high,
    or None where it does not."""
    grid = np.linspace(low, high, points)
    error = frequency(grid) - target
    crossing = np.nonzero(np.diff(np.sign(error)))[0]
    if crossing.size == 0:
        return None
    low, high = grid[crossing[0]], grid[crossing[0] + 1]
    for _ in range(50):
        middle = (low + high) / 2
        if (frequency(low) - target) * (frequency(middle) - target) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def choose_band(bands, target):
    """The band whose range holds the target nearest vtune 0.6, with the vtune there."""
    best = None
    for code, samples in bands.items():
        vtune = vtune_at(samples, target)
        if vtune is not None and (best is None or abs(vtune - 0.6) < abs(best[1] - 0.6)):
            best = (code, vtune)
    if best is None:
        raise spice.SimulationError(f"no measured band reaches {target / 1e9:.3f} GHz")
    return best


def coarse_jobs():
    """The oscillator bench's band runs, which the whole fit starts from."""
    return [osc.osc_job(m, c, v) for m in osc.MODES for c in osc.BAND_CODES for v in osc.TUNE]


def probe_jobs():
    return [osc.osc_job(m, c, SETTLED_TUNE) for m in osc.MODES for c in PROBE_CODES]


def probed_codes(results, mode, target):
    """Codes around the one whose frequency at vtune 0.6 is the target, with 1/f^2 taken as linear
    in code between the probed codes, as the bank's capacitance is."""
    inverse = []
    for code in PROBE_CODES:
        name = osc.osc_job(mode, code, SETTLED_TUNE)["name"]
        inverse.append(1 / (osc.checked(results[name], name, "freq_ghz") * 1e9) ** 2)
    if not np.all(np.diff(inverse) > 0):
        raise spice.SimulationError(f"the {mode} mode's probed bands do not fall in frequency with code")
    middle = int(round(float(np.interp(1 / target ** 2, inverse, PROBE_CODES))))
    return around(middle)


def around(code):
    return [c for c in range(code - NEIGHBOURS, code + NEIGHBOURS + 1) if 0 <= c <= 31]


def settled_job(mode, code):
    job = osc.osc_job(mode, code, SETTLED_TUNE, **SETTLED_TIME)
    job["name"] += "_settled"
    return job


def settling_ratio(fine, mode, code):
    """Settled frequency over the frequency read at FINE_TIME, same band and vtune."""
    early = osc.osc_job(mode, code, SETTLED_TUNE)["name"]
    late = settled_job(mode, code)["name"]
    return (osc.checked(fine[late], late, "freq_ghz")
            / osc.checked(fine[early], early, "freq_ghz"))


def scaled(table, ratio):
    return {code: [(v, f * ratio, swing) for v, f, swing in row] for code, row in table.items()}


def fine_jobs(mode, codes):
    return [osc.osc_job(mode, c, v, **FINE_TIME) for c in codes for v in FINE_TUNE]


def entry(table, mode, chosen, ratio):
    """A mode's part of the fit from its band table (Hz), already scaled to the settled frequency."""
    bands = {}
    for code in sorted(table):
        centre, slope = osc.band_fit(table[code])
        bands[str(code)] = {"vtune": [s[0] for s in table[code]], "f_hz": [s[1] for s in table[code]],
                            "f0_hz": centre, "kvco_hz_v": slope}
    code, vtune = choose_band({c: table[c] for c in chosen}, TARGET[mode])
    return {"target_hz": TARGET[mode], "bands": bands, "code": code, "settling_ratio": ratio,
            "vtune_at_target": vtune, "f0_hz": bands[str(code)]["f0_hz"],
            "kvco_hz_v": bands[str(code)]["kvco_hz_v"]}


def fine(workdir, chosen, count=None, ratios=None):
    """The chosen bands of each mode at the fine tune points, scaled by the mode's settling ratio,
    which the settled run of the middle band gives where ratios does not. Returns the scaled
    tables and the ratios."""
    middle = {mode: codes[len(codes) // 2] for mode, codes in chosen.items()}
    # the long runs first, so the pool finishes together
    jobs = [] if ratios else [settled_job(mode, middle[mode]) for mode in chosen]
    jobs += [job for mode, codes in chosen.items() for job in fine_jobs(mode, codes)]
    runs = osc.measure(workdir, jobs, count) if jobs else {}
    tables, found = {}, dict(ratios or {})
    for mode, codes in chosen.items():
        if not ratios:
            found[mode] = settling_ratio(runs, mode, middle[mode])
        tables[mode] = scaled(osc.band_table(runs, mode, codes, FINE_TUNE), found[mode])
    return tables, found


def fit(workdir, coarse=None, count=None):
    """The whole fit at this corner, on count workers: the band ends and every major carry from
    the oscillator bench's band runs (coarse, where they exist), and the target bands finely.
    `make fit` and the blocks bench read it."""
    if coarse is None:
        coarse = osc.measure(workdir / "coarse", coarse_jobs(), count)
    chosen = {mode: nearest_codes(osc.band_table(coarse, mode), TARGET[mode]) for mode in osc.MODES}
    tables, ratios = fine(workdir / "fine", chosen, count)
    modes = {}
    for mode in osc.MODES:
        table = scaled(osc.band_table(coarse, mode), ratios[mode])
        table.update(tables[mode])
        modes[mode] = entry(table, mode, chosen[mode], ratios[mode])
        every = [f for samples in table.values() for _, f, _ in samples]
        modes[mode].update(fmin_hz=min(every), fmax_hz=max(every))
    return {"corner": spice.corner_name(), "levels": "schematic", "bands": "whole", "modes": modes}


def target_fit(workdir, count=None):
    """The target band of each mode and its neighbours, found from three probed bands, with no
    band ends or carries: what the lock runs and the noise budget read, at a third of the whole
    fit's runs. Where the band nearest the target lies at the edge of the first guess, the fit
    takes one band more beyond it."""
    probed = osc.measure(workdir / "probe", probe_jobs(), count)
    chosen = {mode: probed_codes(probed, mode, TARGET[mode]) for mode in osc.MODES}
    tables, ratios = fine(workdir / "fine", chosen, count)
    fitted = assembled(tables, ratios)
    return holding(fitted, {mode: entry["code"] for mode, entry in fitted["modes"].items()},
                   workdir / "beyond", count)


def assembled(tables, ratios):
    modes = {mode: entry(tables[mode], mode, sorted(tables[mode]), ratios[mode]) for mode in osc.MODES}
    return {"corner": spice.corner_name(), "levels": "schematic", "bands": "target", "modes": modes}


def holding(fitted, wanted, workdir, count=None):
    """A target fit that also holds the wanted band of each mode and both its neighbours, with the
    missing bands measured and scaled by the mode's settling ratio. wanted maps a mode to a band."""
    missing, tables, ratios = {}, {}, {}
    for mode, entry_ in fitted["modes"].items():
        ratios[mode] = entry_["settling_ratio"]
        tables[mode] = {int(code): list(zip(band["vtune"], band["f_hz"], [None] * len(band["f_hz"])))
                        for code, band in entry_["bands"].items()}
        missing[mode] = [code for code in around(wanted.get(mode, entry_["code"])) if code not in tables[mode]]
    if not any(missing.values()):
        return fitted
    extra, _ = fine(workdir, {mode: codes for mode, codes in missing.items() if codes}, count, ratios)
    for mode, table in extra.items():
        tables[mode].update(table)
    return assembled(tables, ratios)


def plot(result, mode, path, netlist="schematic"):
    """Frequency against vtune for every measured band of one mode."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    entry = result["modes"][mode]
    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=90)
    for code, band in sorted(entry["bands"].items(), key=lambda item: int(item[0])):
        axes.plot(band["vtune"], np.array(band["f_hz"]) / 1e9, marker=".", linewidth=1,
                  label=code, color=pyplot.cm.viridis(int(code) / 31))
    axes.axhline(entry["target_hz"] / 1e9, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"{mode} mode bands, sim.fit (osc.sp), {netlist}, {result['corner']}",
                   fontsize=9)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def path():
    return spice.ROOT / "build" / "fit" / f"{spice.corner_name()}.json"


def save(result, target=None):
    target = Path(target) if target else path()
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    return target


# what a fit is made from: a fit older than any of these is made again
SOURCES = ("analog/*.spice", "benches/osc.sp", "sim/fit.py", "sim/osc.py", "sim/modes.py",
           "sim/spice.py", "signoff/pll.toml", "signoff/pll.limits.toml")


def sources():
    return sorted(found for pattern in SOURCES for found in spice.ROOT.glob(pattern))


def current(target):
    """True where the fit file exists and is newer than every source it is made from."""
    target = Path(target)
    if not target.exists():
        return False
    return all(source.stat().st_mtime <= target.stat().st_mtime for source in sources())


def load_or_make(workdir, count=None):
    """The corner's whole fit from build/fit/, made again first (on count workers where given)
    where it is missing or older than a circuit, bench or code it is made from."""
    target = path()
    if current(target):
        print(f"oscillator fit from {target}", file=sys.stderr)
        return json.loads(target.read_text())
    print(f"{'stale' if target.exists() else 'no'} fit at {target}, fitting the oscillator first",
          file=sys.stderr)
    result = fit(workdir, count=count)
    save(result)
    return result


def main():
    result = fit(spice.workdir() / "fit")
    written = save(result)
    if "--plot" in sys.argv:
        for mode in result["modes"]:
            plot(result, mode, spice.ROOT / "doc" / "plots" / f"tuning_{mode}.png")
    for mode, entry in result["modes"].items():
        print(f"{mode}_code = {entry['code']}")
        print(f"{mode}_vtune = {entry['vtune_at_target']:.4g}")
        print(f"{mode}_kvco_hz_v = {entry['kvco_hz_v']:.4g}")
    print(f"written {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
