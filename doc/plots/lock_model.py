"""Phase error of the real-number model after the settling run's start and after a phase step.

Run: python3 doc/plots/lock_model.py build/runs/tt/model/steps doc/plots/lock_model_tt.png
"""
import sys
from pathlib import Path

import numpy

RUNS = (("frequency", "one band step of frequency and 100 ps of phase off"), ("phase", "300 ps phase step"))
MODES = (("lo", "low mode"), ("hi", "high mode"))


def record(folder):
    """Time, phase error and vtune at every feedback edge of one model run."""
    path = Path(folder) / "record.txt"
    if not path.exists():
        raise SystemExit(f"{path} does not exist: run make model first")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not numpy.all(numpy.isfinite(data)):
        raise SystemExit(f"{path} is not a record of time, phase error and vtune")
    return data


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip())
    steps, target = Path(argv[1]), Path(argv[2])
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(5.6, 4.6), dpi=90, sharex=True)
    for panel, (run, title) in zip(axes, RUNS):
        for mode, label in MODES:
            data = record(steps / f"{run}_{mode}")
            panel.plot((data[:, 0] - data[0, 0]) * 1e6, data[:, 1] * 1e12, linewidth=1, label=label)
        panel.axhspan(-5, 5, color="grey", alpha=0.2, linewidth=0)
        panel.set_ylabel("phase error (ps)")
        panel.set_title(title, fontsize=9)
        panel.legend(fontsize=7)
    axes[-1].set_xlabel("time from the first feedback edge (us)")
    figure.suptitle("real-number model at tt (sim.model.steps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)
    print(f"written {target}")


if __name__ == "__main__":
    main(sys.argv)
