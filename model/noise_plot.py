"""Phase noise by source from a budget record of sim.noise.

Run: python3 -m model.noise_plot build/runs/tt/noise/budget_hi.json doc/plots/phase_noise_hi.png"""

import json
import math
import sys

import numpy

from model import noise_budget as budget

SHOWN = 7


def phase_noise_dbc(record, density):
    return budget.phase_to_dbc(numpy.asarray(density) * (2 * math.pi * record["carrier_hz"]) ** 2)


def plot(record, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = numpy.array(record["frequency_hz"])
    sources = {name: numpy.array(value) for name, value in record["timing_psd"].items()}
    summary = record["summary"]
    order = sorted(sources, key=lambda name: summary[f"{name}_ps"], reverse=True)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=90)
    axes.semilogx(frequency, phase_noise_dbc(record, sum(sources.values())), color="black", linewidth=2,
                  label=f"sum, {summary['jitter_ps']:.2f} ps rms")
    for index, name in enumerate(order[:SHOWN]):
        axes.semilogx(frequency, phase_noise_dbc(record, sources[name]), linewidth=1,
                      color=pyplot.cm.tab10(index), label=f"{name.replace('_', ' ')}, {summary[f'{name}_ps']:.2f} ps")
    rest = order[SHOWN:]
    if rest:
        axes.semilogx(frequency, phase_noise_dbc(record, sum(sources[name] for name in rest)), linewidth=1,
                      color="grey", linestyle=":", label=f"{len(rest)} others")
    low, high = record["band_hz"]
    axes.axvspan(low, high, color="0.93", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    top = float(numpy.max(phase_noise_dbc(record, sum(sources.values()))))
    axes.set_ylim(top - 90, top + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L at {record['carrier_hz'] / 1e9:.2f} GHz (dBc/Hz)")
    axes.set_title(f"{record['mode']} mode, estimate from .noise and ISF, sim.noise, schematic, "
                   f"{record['corner']}", fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.noise_plot BUDGET_JSON PNG", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        record = json.load(handle)
    plot(record, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
