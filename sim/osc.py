"""Oscillator figures from the transistor benches: band edges, overlap, mode selection, start-up."""

import sys
from pathlib import Path

import numpy as np

from model import tank
from sim import spice
from sim.modes import MODES as TABLE, bits

MODES = list(TABLE)
TUNE = (0.3, 0.6, 0.9)

# Ends of the bank and both sides of the carries into bits 3 and 4. The varactor span and
# the nominal step scale alike over the bank, so the overlap is smallest where a binary
# bank's step is furthest off nominal, at its major carries (15 to 16 is twice the mean step).
BAND_CODES = (0, 7, 8, 15, 16, 23, 24, 31)
PAIRS = ((7, 8), (15, 16), (23, 24))
SELECTION_CODES = (0, 16, 31)

# Every carry of the bank, run with vtune at the vtmon thresholds, where pll_ctrl steps the band
CARRIES = ((3, 4), (7, 8), (11, 12), (15, 16), (19, 20), (23, 24), (27, 28))
STARTUP_CODES = (0, 31)

# Kicked to about the settled swing, the frequency is within 0.05 % of its 30 ns value by 3 ns.
# The low mode's 1.7 ns after that hold the six periods down to 3.5 GHz.
STEADY = {"lo": {"tstop": "4.7n", "tmeas": "3n"},
          "hi": {"tstop": "4n", "tmeas": "3n"}}
MODE_SPLIT_GHZ = 6.2

# start-up runs
# A run stops 4 ns after the slowest envelope of its mode went flat (4.9 ns low, 9.8 ns high at
# code 31 at slow), so the judged window and the one before it both lie on a settled swing.
# Six periods fit in the last 2 ns down to 3.5 GHz.
STARTUP_KICK = 0.1
STARTUP_WINDOW = 2e-9
STARTUP_STOP = {"lo": 9e-9, "hi": 14e-9}
STARTUP_CYCLES = 7
FLAT_SHARE = 0.05

# The divider's flip-flops defeat gmin stepping, and ngspice then finds the operating point
# by source stepping. Only that message is let through.
STEPPING = ("gmin stepping failed",)
MIN_SWING = 0.2


def codes(mode, code):
    """Code lines of the oscillator: mode, band and the mode's tail code."""
    entry = TABLE[mode]
    return {"mode": entry.mode, **bits(code, 5, "b"), **bits(entry.tail, 4, "t")}


def osc_job(mode, code, vtune, **extra):
    """Oscillator loaded as in the loop, at the loop's maximum time step for the mode."""
    params = dict(codes(mode, code), vtune=vtune, kick=1, swing=TABLE[mode].kick_swing,
                  tstep=TABLE[mode].max_step_s, cycles=6, **STEADY[mode])
    params.update(extra)
    return {"deck": "osc.sp", "name": f"osc_{mode}_{code}_{vtune:g}", "params": params}


def startup_job(mode, code, kick):
    stop = STARTUP_STOP[mode]
    params = dict(codes(mode, code), vtune=0.6, kick=kick, swing=STARTUP_KICK, load=1, tstep="2p",
                  cycles=STARTUP_CYCLES, tstop=f"{stop * 1e9:g}n",
                  tmeas=f"{(stop - STARTUP_WINDOW) * 1e9:g}n",
                  tprior=f"{(stop - 2 * STARTUP_WINDOW) * 1e9:g}n")
    return {"deck": "startup.sp", "name": f"startup_{mode}_{code}_{kick}", "params": params}


def tank_job(mode, code):
    params = dict(codes(mode, code), vtune=0.6, load=1)
    return {"deck": "tank_z.sp", "name": f"tank_{mode}_{code}", "params": params}


def run_job(job):
    """Run one bench in its own folder; a tank run returns its impedance as well."""
    folder = Path(job["folder"]) / job["name"]
    figures = spice.run(job["deck"], folder, params=job["params"], levels=("vco", "osc_div"),
                         may_fail=STEPPING)
    if job["deck"] == "tank_z.sp":
        data = np.loadtxt(folder / "tank_z.dat", ndmin=2)
        if data.shape[0] < 100 or data.shape[1] < 4:
            raise spice.SimulationError(f"{folder}: tank impedance missing")
        figures["frequency"] = data[:, 0]
        figures["impedance"] = data[:, 1] + 1j * data[:, 3]
    return figures


def measure(workdir, jobs, count=None):
    """Run every job on count workers (nproc/3 by default) and key the results by job name."""
    for job in jobs:
        job["folder"] = str(workdir)
    results = spice.parallel(run_job, jobs, count=count)
    return {job["name"]: result for job, result in zip(jobs, results)}


def checked(figures, name, key):
    if key not in figures or not np.isfinite(figures[key]):
        raise spice.SimulationError(f"{name}: no {key} printed")
    return figures[key]


def band_table(results, mode, codes=BAND_CODES, tunes=TUNE):
    """Frequency (Hz) and differential swing (V) of each measured code at each vtune."""
    table = {}
    for code in codes:
        row = []
        for vtune in tunes:
            name = osc_job(mode, code, vtune)["name"]
            figures = results[name]
            frequency = checked(figures, name, "freq_ghz") * 1e9
            swing = checked(figures, name, "amp_diff")
            if swing < MIN_SWING:
                raise spice.SimulationError(f"{name}: swing {swing:.3f} V, not oscillating")
            row.append((vtune, frequency, swing))
        table[code] = row
    return table


def band_fit(samples):
    """f at vtune 0.6 and the slope df/dvtune there, from a quadratic through the samples."""
    tunes = np.array([s[0] for s in samples], dtype=float)
    frequency = np.array([s[1] for s in samples], dtype=float)
    if tunes.size < 3 or tunes.min() > 0.6 or tunes.max() < 0.6:
        raise ValueError("a band fit needs three or more samples around vtune 0.6")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("a band fit needs finite frequencies")
    curve = np.polyfit(tunes - 0.6, frequency, 2)
    return float(curve[2]), float(curve[1])


def overlap(table, pairs=PAIRS):
    """Smallest overlap of adjacent bands in % of their step, and the pair that sets it.

    For bands n and n+1 (n+1 lower), overlap is f_(n+1)(0.9) - f_n(0.3) over the step
    f_n(0.6) - f_(n+1)(0.6)."""
    worst = None
    for low, high in pairs:
        upper = {v: f for v, f, _ in table[low]}
        lower = {v: f for v, f, _ in table[high]}
        step = upper[0.6] - lower[0.6]
        if step <= 0:
            raise ValueError(f"bands {low} and {high} do not step down in frequency")
        share = 100 * (lower[0.9] - upper[0.3]) / step
        if worst is None or share < worst[0]:
            worst = (share, low, high)
    return worst


def window_jobs(mode, thresholds):
    """Both sides of every carry at the two vtmon thresholds (V, low then high)."""
    return [osc_job(mode, code, vtune) for pair in CARRIES for code in pair for vtune in thresholds]


def window_overlap(results, mode, thresholds):
    """Smallest overlap of the bands at a carry between the vtmon thresholds, in % of their step,
    and the pair that sets it.

    For bands n and n+1 (n+1 lower), overlap is f_(n+1)(high) - f_n(low) over the step, the
    mean of f_n - f_(n+1) at the two thresholds."""
    low, high = thresholds
    table = band_table(results, mode, codes=[code for pair in CARRIES for code in pair], tunes=thresholds)
    worst = None
    for upper_code, lower_code in CARRIES:
        upper = {v: f for v, f, _ in table[upper_code]}
        lower = {v: f for v, f, _ in table[lower_code]}
        step = 0.5 * (upper[low] - lower[low] + upper[high] - lower[high])
        if step <= 0:
            raise ValueError(f"bands {upper_code} and {lower_code} do not step down in frequency")
        share = 100 * (lower[high] - upper[low]) / step
        if worst is None or share < worst[0]:
            worst = (share, upper_code, lower_code)
    return worst


def growth(figures, name):
    """Swing over the last 2 ns of a start-up run over the swing in the 2 ns before, less one."""
    swing = checked(figures, name, "amp_diff")
    before = checked(figures, name, "amp_before")
    if before <= 0:
        raise spice.SimulationError(f"{name}: no swing before the judged window")
    return swing / before - 1


def startup_ok(figures, mode, name):
    """Wanted mode, full swing and a flat envelope. A run whose swing still grows or dies fails,
    because its swing would then pass or fail on the stop time rather than on the design."""
    frequency = checked(figures, name, "freq_ghz")
    swing = checked(figures, name, "amp_diff")
    flat = abs(growth(figures, name)) <= FLAT_SHARE
    wanted = frequency < MODE_SPLIT_GHZ if mode == "lo" else frequency > MODE_SPLIT_GHZ
    return bool(wanted and swing >= MIN_SWING and flat)


def largest_growth(results, names):
    """Growth furthest from flat over the named start-up runs, signed."""
    return max((growth(results[name], name) for name in names), key=abs)


def selection(results, mode):
    worst_selection, worst_window, single = np.inf, np.inf, True
    for code in SELECTION_CODES:
        name = tank_job(mode, code)["name"]
        data = results[name]
        _, chosen, window, alone = tank.mode_selection(data["frequency"], data["impedance"], mode)
        worst_selection = min(worst_selection, chosen)
        worst_window = min(worst_window, window)
        single = single and alone
    return worst_selection, worst_window, single


def all_jobs():
    jobs = []
    for mode in MODES:
        jobs += [osc_job(mode, code, vtune) for code in BAND_CODES for vtune in TUNE]
        jobs += [startup_job(mode, code, kick) for code in STARTUP_CODES for kick in (1, 2)]
        jobs += [tank_job(mode, code) for code in SELECTION_CODES]
    # longest first, so the pool finishes together
    return sorted(jobs, key=lambda job: job["deck"] != "startup.sp")


def figures(workdir, results=None):
    """Every oscillator figure at the corner in the environment; raises on any failure.

    results holds the runs of all_jobs() where they were made already."""
    workdir = Path(workdir)
    if results is None:
        results = measure(workdir, all_jobs())
    found = {}
    for mode in MODES:
        table = band_table(results, mode)
        lowest = min(f for row in table.values() for _, f, _ in row)
        highest = max(f for row in table.values() for _, f, _ in row)
        found[f"{mode}_fmin_ghz"] = lowest / 1e9
        found[f"{mode}_fmax_ghz"] = highest / 1e9
        found[f"{mode}_overlap_pct"] = overlap(table)[0]
        chosen, window, single = selection(results, mode)
        found[f"{mode}_mode_sel_db"] = chosen
        found[f"{mode}_window_db"] = window
        found[f"{mode}_single_resonance"] = float(single)
        runs = [startup_job(mode, code, kick)["name"] for code in STARTUP_CODES for kick in (1, 2)]
        found[f"{mode}_startup_ok"] = float(all(startup_ok(results[n], mode, n) for n in runs))
        found[f"{mode}_startup_growth_pct"] = 100 * largest_growth(results, runs)
        for code, row in table.items():
            centre, slope = band_fit(row)
            found[f"{mode}_b{code}_f0_ghz"] = centre / 1e9
            found[f"{mode}_b{code}_kvco_hz_v"] = slope
            found[f"{mode}_b{code}_swing_v"] = row[1][2]
    return found


def startup_check(workdir, codes=(0,), kicks=(1, 2)):
    """Start-up runs of both modes at the given codes; the names of those that land in the other
    mode or do not oscillate, with the frequency and swing of every run."""
    jobs = [startup_job(mode, code, kick) for mode in MODES for code in codes for kick in kicks]
    results = measure(Path(workdir), jobs)
    found, wrong = {}, []
    for job in jobs:
        name = job["name"]
        mode = "lo" if job["params"]["mode"] == TABLE["lo"].mode else "hi"
        found[f"{name}_freq_ghz"] = checked(results[name], name, "freq_ghz")
        found[f"{name}_amp_diff"] = checked(results[name], name, "amp_diff")
        found[f"{name}_growth"] = growth(results[name], name)
        if not startup_ok(results[name], mode, name):
            wrong.append(name)
    return found, wrong


def main(argv):
    if argv[1:] == ["--startup"]:
        found, wrong = startup_check(spice.workdir() / "startup_check")
        for key, value in found.items():
            print(f"{key} = {value:.6g}")
        if wrong:
            print(f"start-up in the wrong mode or without swing, or still growing: {' '.join(wrong)}")
            return 1
        print("start-up in the wanted mode: every run")
        return 0
    if argv[1:]:
        print("usage: python3 -m sim.osc [--startup]", file=sys.stderr)
        return 2
    folder = spice.workdir() / "oscillator"
    for key, value in figures(folder).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
