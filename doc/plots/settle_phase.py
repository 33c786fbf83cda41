"""Phase error, vtune and locked of one settling run, from its own folder.

Run: python3 doc/plots/settle_phase.py RUN_FOLDER doc/plots/settle_tt_lo.png
RUN_FOLDER holds cycles.json and run/settle.dat as sim.loop.settle leaves them.
"""
import json
import sys
from pathlib import Path

import numpy

# signals of settle.dat in the order that benches/settle.sp writes them
SIGNALS = ("ref", "fb", "vtune", "vint", "supply", "up", "dn", "locked",
           "band4", "band3", "band2", "band1", "band0", "wide")


def cycles(folder):
    path = Path(folder) / "cycles.json"
    if not path.exists():
        raise SystemExit(f"{path} does not exist")
    record = json.loads(path.read_text())
    edges = numpy.asarray(record.get("ref_edge_s", []), dtype=float)
    errors = numpy.asarray(record.get("phase_error_s", []), dtype=float)
    if edges.size < 2 or edges.shape != errors.shape or not numpy.all(numpy.isfinite(errors)):
        raise SystemExit(f"{path} holds no usable phase error per reference cycle")
    return record, edges, errors


def waveforms(folder):
    """Time, vtune and locked; wrdata writes a time column before every signal."""
    path = Path(folder) / "run" / "settle.dat"
    if not path.exists():
        raise SystemExit(f"{path} does not exist")
    data = numpy.loadtxt(path, usecols=(0, 2 * SIGNALS.index("vtune") + 1, 2 * SIGNALS.index("locked") + 1))
    if data.ndim != 2 or data.shape[0] < 2:
        raise SystemExit(f"{path} holds no waveform")
    return data[:, 0], data[:, 1], data[:, 2]


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip())
    folder, target = Path(argv[1]), Path(argv[2])
    record, edges, errors = cycles(folder)
    time, vtune, locked = waveforms(folder)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.6, 4.6), dpi=90, sharex=True,
                                             gridspec_kw={"height_ratios": (3, 2)})
    upper.plot(edges * 1e6, errors * 1e12, linewidth=1)
    upper.axhline(record.get("lock_error_s", 0.0) * 1e12, color="black", linestyle=":", linewidth=1)
    upper.set_ylabel("phase error (ps)")
    mode = {"lo": "low", "hi": "high"}.get(record.get("mode"), "?")
    upper.set_title(f"settling run, {mode} mode, band {record.get('band', '?')}, "
                    f"pump {record.get('pump', '?')}, schematic at tt", fontsize=9)

    lower.plot(time * 1e6, vtune, linewidth=1, label="vtune")
    lower.plot(time * 1e6, locked, linewidth=1, label="locked")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)
    print(f"written {target}")


if __name__ == "__main__":
    main(sys.argv)
