"""Parameters of the real-number loop from the block benches, its figures, and its deviation from transistors."""

import math
import sys
from pathlib import Path

import numpy

from sim import spice
from sim.modes import MODES, REFERENCE_HZ

MAX_POINTS = 8
CODES = range(32)


class ModelError(RuntimeError):
    pass


# oscillator curves of every band

def _measured(bands):
    table = {}
    for code, band in bands.items():
        tunes = numpy.asarray(band["vtune"], dtype=float)
        values = numpy.asarray(band["f_hz"], dtype=float)
        if tunes.size < 3 or tunes.shape != values.shape or not numpy.all(values > 0):
            raise ModelError(f"band {code} has fewer than three usable samples")
        order = numpy.argsort(tunes)
        table[int(code)] = (tunes[order], 1.0 / values[order] ** 2)
    if len(table) < 2:
        raise ModelError("fewer than two measured bands")
    return table


def _on_grid(table, grid):
    """1/f^2 of every measured band on the common vtune grid.

    A band measured at fewer points borrows the bow of the nearest band measured at all of them,
    because the varactor and its bias are the same in every band."""
    full = [code for code, (tunes, _) in table.items() if numpy.all(numpy.isin(grid, tunes))]
    result = {}
    for code, (tunes, inverse) in table.items():
        values = numpy.interp(grid, tunes, inverse)
        if full and not numpy.all(numpy.isin(grid, tunes)):
            nearest = min(full, key=lambda other: (abs(other - code), other))
            shape_tunes, shape = table[nearest]
            shape_grid = numpy.interp(grid, shape_tunes, shape)
            values += shape_grid - numpy.interp(grid, tunes, numpy.interp(tunes, shape_tunes, shape))
        result[code] = values
    return result


def _across_codes(codes, values, code):
    """Linear in code between measured bands, continued on the end segments."""
    codes = numpy.asarray(codes)
    index = int(numpy.clip(numpy.searchsorted(codes, code) - 1, 0, codes.size - 2))
    low, high = codes[index], codes[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (code - low) / (high - low)


def band_curves(bands):
    """f(vtune) of every code 0 to 31 from the measured bands of one mode, as values and slopes
    on the measured tune grid for a monotone cubic (PCHIP) between them.

    The bank adds capacitance in proportion to its code and 1/f^2 follows the tank capacitance,
    so we interpolate 1/f^2 linearly across code at each tune voltage. The measured codes sit on
    both sides of every major carry of the binary bank, where its steps are furthest off. A
    monotone cubic keeps the slope of the flat ends of the varactor's S curve positive, where a
    polynomial through the same points turns over."""
    from scipy.interpolate import PchipInterpolator
    table = _measured(bands)
    grid = numpy.array(sorted({float(v) for tunes, _ in table.values() for v in tunes}))
    if not 3 <= grid.size <= MAX_POINTS:
        raise ModelError(f"{grid.size} tune voltages measured; the model takes 3 to {MAX_POINTS}")
    on_grid = _on_grid(table, grid)
    codes = sorted(on_grid)
    stacked = numpy.array([on_grid[code] for code in codes])
    curves = {}
    for code in CODES:
        inverse = _across_codes(codes, stacked, code)
        if numpy.any(inverse <= 0):
            raise ModelError(f"band {code} extrapolates to no frequency")
        frequency = 1.0 / numpy.sqrt(inverse)
        slope = PchipInterpolator(grid, frequency).derivative()(grid)
        curves[code] = {"v": grid, "f": frequency, "d": slope}
    return curves


def _hermite(curve, vtune, derivative):
    """Cubic Hermite between the grid points, continued on the end tangents outside them."""
    grid, values, slopes = (numpy.asarray(curve[key], dtype=float) for key in ("v", "f", "d"))
    vtune = numpy.asarray(vtune, dtype=float)
    index = numpy.clip(numpy.searchsorted(grid, vtune) - 1, 0, grid.size - 2)
    width = grid[index + 1] - grid[index]
    t = (vtune - grid[index]) / width
    low, high = values[index], values[index + 1]
    dlow, dhigh = slopes[index] * width, slopes[index + 1] * width
    if derivative:
        result = ((6 * t * t - 6 * t) * low + (3 * t * t - 4 * t + 1) * dlow
                  + (-6 * t * t + 6 * t) * high + (3 * t * t - 2 * t) * dhigh) / width
        result = numpy.where(vtune < grid[0], slopes[0], result)
        return numpy.where(vtune > grid[-1], slopes[-1], result)
    result = ((2 * t ** 3 - 3 * t * t + 1) * low + (t ** 3 - 2 * t * t + t) * dlow
              + (-2 * t ** 3 + 3 * t * t) * high + (t ** 3 - t * t) * dhigh)
    result = numpy.where(vtune < grid[0], values[0] + slopes[0] * (vtune - grid[0]), result)
    return numpy.where(vtune > grid[-1], values[-1] + slopes[-1] * (vtune - grid[-1]), result)


def curve_frequency(curve, vtune):
    return _hermite(curve, vtune, derivative=False)


def curve_gain(curve, vtune):
    return _hermite(curve, vtune, derivative=True)


# parameter file

PUMP_TUNE_MV = (350, 600, 850)


def parameter_lines(values, curves, comment=None):
    """Lines of the model's parameter file: scalars, pump tables, the tune grid, then the value
    and slope at every grid point of every band of both modes."""
    grid = curves["lo"][0]["v"]
    for side in curves:
        for code in CODES:
            if not numpy.array_equal(curves[side][code]["v"], grid):
                raise ModelError(f"band {code} of the {side} mode is on another tune grid")
    lines = [f"# {comment}"] if comment else []
    lines += [f"{key} {value:.9g}" for key, value in values.items()]
    lines += [f"osc_points {grid.size}"] + [f"osc_v_{index} {value:.9g}" for index, value in enumerate(grid)]
    for side in ("lo", "hi"):
        for code in CODES:
            for name in ("f", "d"):
                lines += [f"{side}_band_{code:02d}_{name}{index} {value:.9g}"
                          for index, value in enumerate(curves[side][code][name])]
    return lines


def write_parameters(path, values, curves, comment=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parameter_lines(values, curves, comment)) + "\n")
    return path


def read_parameters(path):
    """Scalars and band curves back from a parameter file; a garbled or incomplete file fails."""
    values, terms = {}, {"lo": {}, "hi": {}}
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no parameter file {path}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected `key value`, got {line!r}")
        key, text = fields
        try:
            value = float(text)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {text!r} is not a number") from error
        if key[2:8] == "_band_" and key[:2] in terms:
            if len(key) != 13 or not (key[8:10] + key[12]).isdigit() or key[11] not in "fd":
                raise ModelError(f"{path}:{number}: bad band key {key!r}")
            terms[key[:2]][(int(key[8:10]), key[11], int(key[12]))] = value
        else:
            values[key] = value
    if "osc_points" not in values:
        raise ModelError(f"{path}: no osc_points")
    points = int(values["osc_points"])
    try:
        grid = numpy.array([values[f"osc_v_{index}"] for index in range(points)])
        curves = {side: {code: {"v": grid,
                                "f": numpy.array([terms[side][(code, "f", i)] for i in range(points)]),
                                "d": numpy.array([terms[side][(code, "d", i)] for i in range(points)])}
                         for code in CODES} for side in terms}
    except KeyError as error:
        raise ModelError(f"{path}: no {error} term") from error
    # The grid belongs to the curves, and writing them back writes it again.
    values = {key: value for key, value in values.items() if not key.startswith("osc_")}
    return values, curves


# block benches

MODEL_SOURCES = ("pll_loop.sv", "pll_loop_run.sv")
CAL_PACKAGE = spice.ROOT / "rtl" / "pll_cal_pkg.sv"
STEPPING = ("gmin stepping failed",)


def vtmon_figures(folder, may_fail=()):
    """vtmon thresholds and the vmid level from a DC sweep of the comparators."""
    found = spice.run("vtmon_dc.sp", Path(folder), may_fail=may_fail)
    names = ("vtmon_lo_v", "vtmon_hi_v", "vmid_v")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"vtmon bench printed no {', '.join(missing)}")
    if not 0 < found["vtmon_lo_v"] < found["vtmon_hi_v"]:
        raise ModelError(f"vtmon thresholds out of order: {found['vtmon_lo_v']} and {found['vtmon_hi_v']}")
    return {name: found[name] for name in names}


def detector_figures(folder):
    """Reset overlap at zero skew, and the wide threshold."""
    found = spice.run("pfd_timing.sp", Path(folder), may_fail=STEPPING)
    names = ("pfd_reset_s", "wide_quiet_s", "wide_raised_s")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"detector bench printed no {', '.join(missing)}")
    return {"pfd_reset_s": found["pfd_reset_s"],
            "wide_threshold_s": wide_threshold(found["wide_quiet_s"], found["wide_raised_s"])}


def wide_threshold(quiet, raised):
    """Midway between the largest skew that left wide low and the smallest that raised it.

    The bench prints 1 s as the raising skew when no skew raised the flag."""
    if not 0 <= quiet < raised < 1:
        raise ModelError(f"wide was never raised, or raised below a skew that left it low ({quiet}, {raised})")
    return (quiet + raised) / 2


# A detector pulse puts less charge into the loop filter than the forced current for as long.
# The idle source's current runs into the pump's dump node over a one-sided pulse, and vtune moves
# with the charge, so the dump node falls behind vtune, and each switch carries the difference
# into vtune as it turns on. We measure it where the loop's ten-cycle step runs it: a train of
# pulses of the step's size into the free filter, over as many cycles as that run compares.
GAIN_TUNE_V = 0.55
GAIN_HOLD_S = 300e-12
GAIN_CYCLES = 10


def pump_gain(late, early, cycles=GAIN_CYCLES):
    """Mean charge over the forced current times the width difference, over the first cycles of
    two opposite holds (sim.pump.charge_hold), so the charge at zero width drops out."""
    from sim import pump
    ratio = pump.charge_ratio(late, early)
    if ratio.size < cycles:
        raise ModelError(f"{ratio.size} held cycles, {cycles} wanted")
    gain = float(numpy.mean(ratio[:cycles]))
    if not 0.3 < gain < 1.5:
        raise ModelError(f"pump gain {gain:.3g} is no pump's")
    return gain


def _pump_hold(folder, sign):
    from sim import pump
    from sim.modes import PUMP_NOMINAL
    return pump.charge_hold(folder, PUMP_NOMINAL, GAIN_TUNE_V, sign * GAIN_HOLD_S, free=True)


# The oscillator's tune port. The varactors' channels load vtune, and their gates, AC-coupled to
# the tank and biased through high resistors, follow a fast vtune step by part of it and return.
# We step vtune through 50 ohm both ways in two runs of the same oscillator, so the core's own
# bias settling drops out of their difference.
TUNE_MODE = "hi"
TUNE_START_V = 0.55
TUNE_STEP_V = 0.02
TUNE_STEP_AT_S = 20e-9
TUNE_AFTER_S = 30e-9
TUNE_CHARGE_AFTER_S = 5e-9
TUNE_FROM_S = 10e-9


def tune_step(folder, sign):
    """benches/tune_step.sp, vtune stepped by sign x TUNE_STEP_V: time, differential tank voltage
    and the current out of the tune source."""
    from sim import osc
    plan = MODES[TUNE_MODE]
    params = dict(osc.codes(TUNE_MODE, plan.band), vtune=TUNE_START_V, dv=sign * TUNE_STEP_V,
                  tat=TUNE_STEP_AT_S, tstop=TUNE_STEP_AT_S + TUNE_AFTER_S, tstep=plan.max_step_s,
                  kick=1, swing=plan.kick_swing)
    spice.run("tune_step.sp", Path(folder), params=params, levels=("vco", "osc_div"), may_fail=STEPPING)
    time, columns = spice.read_wrdata(Path(folder) / "tune_step.dat")
    if len(columns) < 2:
        raise ModelError(f"{folder}: the tune step bench wrote {len(columns)} signals")
    return time, columns[0], -columns[1]


def lagged_phase(after, gain, lag, tau, step):
    """Oscillator cycles gained after a tune step of step volts at gain Hz/V, where the varactors
    lose lag of the step at once and get it back with tau."""
    after = numpy.asarray(after, dtype=float)
    return gain * step * (after - lag * tau * (1 - numpy.exp(-after / tau)))


def tune_figures(up, down, step=TUNE_STEP_V, at=TUNE_STEP_AT_S):
    """tune_c_f, tune_lag and tune_lag_s from two tune steps of opposite sign (tune_step).

    The phase that the raised run gains over the lowered one, edge by edge, is fitted to
    lagged_phase; the charge into the tune port over TUNE_CHARGE_AFTER_S gives the load."""
    from scipy.optimize import curve_fit
    from sim import lock
    (up_time, up_vd, up_current), (down_time, down_vd, down_current) = up, down
    up_edges = lock.crossings(up_time, up_vd, 0.0)
    down_edges = lock.crossings(down_time, down_vd, 0.0)
    up_edges, down_edges = up_edges[up_edges > TUNE_FROM_S], down_edges[down_edges > TUNE_FROM_S]
    count = min(up_edges.size, down_edges.size)
    before = numpy.count_nonzero(up_edges[:count] < at)
    if before < 10 or count - before < 20:
        raise ModelError(f"the tune step runs hold {before} edges before the step and {count - before} after")
    up_edges, down_edges = up_edges[:count], down_edges[:count]
    period = float(numpy.mean(numpy.diff(up_edges[:before])))
    if abs(down_edges[before - 1] - up_edges[before - 1]) > 0.01 * period:
        raise ModelError("the two tune step runs part before the step")
    after = up_edges[before:] - at
    cycles = (down_edges[before:] - up_edges[before:]) / period
    try:
        (gain, lag, tau), _ = curve_fit(lambda x, g, a, t: lagged_phase(x, g, a, t, 2 * step), after, cycles,
                                        p0=(300e6, 0.2, 5e-9), bounds=((1e6, 0.0, 0.1e-9), (5e9, 0.9, 50e-9)))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"the tune step fits no lag: {error}") from error
    window = [[at, at + TUNE_CHARGE_AFTER_S]]
    load = [lock.current_charge(time, current, window)[0]
            for time, current in ((up_time, up_current), (down_time, down_current))]
    capacitance = (load[0] - load[1]) / (2 * step)
    if not 0 < capacitance < 10e-12:
        raise ModelError(f"tune port load {capacitance:.3g} F is no oscillator's")
    return {"tune_c_f": float(capacitance), "tune_lag": float(lag), "tune_lag_s": float(tau),
            "tune_step_gain_hz_v": float(gain)}


def bench_job(job):
    name, folder = job
    if name in ("late", "early"):
        return _pump_hold(folder, 1 if name == "late" else -1)
    if name in ("tune_up", "tune_down"):
        return tune_step(folder, 1 if name == "tune_up" else -1)
    return {"vtmon": vtmon_figures, "detector": detector_figures}[name](folder)


def pump_table(pump_figures):
    """Unit currents (A per code step) at the pump bench's tune voltages.

    The pump bench runs the nominal code of the mode table."""
    from sim.modes import PUMP_NOMINAL
    values = {}
    for index, tune in enumerate(PUMP_TUNE_MV):
        for side in ("up", "dn"):
            key = f"pump_{side}_ua_{tune}mv"
            if key not in pump_figures or not pump_figures[key] > 0:
                raise ModelError(f"the pump figures hold no positive {key}")
            values[f"pump_{side}_a_{index}"] = pump_figures[key] * 1e-6 / PUMP_NOMINAL
        values[f"pump_tune_v_{index}"] = tune / 1000
    return values


def pump_figures_at(folder):
    """The filter and pump-current figures of sim.pump, for a run without the blocks bench."""
    from sim import pump
    folder = Path(folder)
    found = pump.filter_figures(folder / "filter")
    for tune, (up, down) in pump.currents(folder / "currents").items():
        found[f"pump_up_ua_{tune}mv"] = up
        found[f"pump_dn_ua_{tune}mv"] = down
    return found


BLOCK_BENCHES = ("vtmon", "detector", "late", "early", "tune_up", "tune_down")


def block_figures(found):
    """The model's block figures from the runs of BLOCK_BENCHES, by name."""
    missing = [name for name in BLOCK_BENCHES if name not in found]
    if missing:
        raise ModelError(f"no {', '.join(missing)} run")
    return {"vtmon": found["vtmon"], "detector": found["detector"],
            "pump_gain": pump_gain(found["late"], found["early"]),
            "tune": tune_figures(found["tune_up"], found["tune_down"])}


def block_benches(folder, count=len(BLOCK_BENCHES)):
    """The vtmon and detector figures, the pump's gain and the tune port of the model, on count
    workers, by default all side by side."""
    folder = Path(folder)
    runs = spice.parallel(bench_job, [(name, folder / name) for name in BLOCK_BENCHES], count=count)
    return block_figures(dict(zip(BLOCK_BENCHES, runs)))


def parameters(folder, fit_result, pump_figures, benches=None):
    """Every parameter of the model from block simulations at this corner; writes and returns the file.

    benches holds the figures of block_benches where they were made already."""
    folder = Path(folder)
    corner = spice.corner()
    if fit_result.get("corner") not in (None, corner["name"]):
        raise ModelError(f"the oscillator fit is from {fit_result['corner']}, not {corner['name']}")
    curves = {side: band_curves(fit_result["modes"][side]["bands"]) for side in ("lo", "hi")}
    if benches is None:
        benches = block_benches(folder)
    for key in ("filter_r_kohm", "filter_c1_pf", "filter_c2_pf", "hold_ohm"):
        if key not in pump_figures or not pump_figures[key] > 0:
            raise ModelError(f"the pump figures hold no positive {key}")
    values = {
        "reference_hz": REFERENCE_HZ,
        "vdd": corner["vdd"],
        "filter_r_ohm": pump_figures["filter_r_kohm"] * 1e3,
        "filter_c1_f": pump_figures["filter_c1_pf"] * 1e-12,
        "filter_c2_f": pump_figures["filter_c2_pf"] * 1e-12,
        "hold_ohm": pump_figures["hold_ohm"],
        "vmid_v": benches["vtmon"]["vmid_v"],
        "pfd_reset_s": benches["detector"]["pfd_reset_s"],
        "wide_threshold_s": benches["detector"]["wide_threshold_s"],
        "vtmon_lo_v": benches["vtmon"]["vtmon_lo_v"],
        "vtmon_hi_v": benches["vtmon"]["vtmon_hi_v"],
        "ratio_lo": MODES["lo"].ratio,
        "ratio_hi": MODES["hi"].ratio,
        "vtune_start_v": benches["vtmon"]["vmid_v"],
        "phase_start_s": 0.0,
        "pump_gain": benches["pump_gain"],
        "tune_c_f": benches["tune"]["tune_c_f"],
        "tune_lag": benches["tune"]["tune_lag"],
        "tune_lag_s": benches["tune"]["tune_lag_s"],
    }
    values.update(pump_table(pump_figures))
    comment = f"model parameters at {corner['name']}, from sim.model.parameters (schematic benches)"
    return write_parameters(folder / "model.params", values, curves, comment=comment)


# runs of the real-number model

def compile_model(folder):
    """Icarus image of the model and its run bench in folder."""
    import subprocess
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_loop.vvp"
    sources = [str(spice.ROOT / "model" / name) for name in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                          capture_output=True, text=True, timeout=spice.HANG_S)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_model(params, folder, mode, band, pump, cycles, vtune_start, phase_start, vint_start=None):
    """One open run of the model from a start state; per feedback edge its time, phase error and vtune."""
    import subprocess
    folder = Path(folder)
    image = compile_model(folder)
    record = folder / "record.txt"
    record.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(image), f"+params={Path(params).resolve()}", f"+mode={MODES[mode].mode}",
                 f"+band={int(band)}", f"+pump={int(pump)}", f"+cycles={int(cycles)}",
                 f"+vtune_start={vtune_start:.9g}", f"+phase_start={phase_start:.9g}", f"+record={record}"]
    if vint_start is not None:
        arguments.append(f"+vint_start={vint_start:.9g}")
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=spice.HANG_S, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "vvp.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "error" in log.lower():
        raise ModelError(f"model run in {folder} failed:\n{log[-2000:]}")
    data = numpy.loadtxt(record, ndmin=2) if record.exists() and record.stat().st_size else numpy.zeros((0, 3))
    if data.shape[0] < cycles:
        raise ModelError(f"model run in {folder} gave {data.shape[0]} feedback edges, not {cycles}")
    return {"fb_edge_s": data[:cycles, 0], "phase_error_s": data[:cycles, 1], "vtune_v": data[:cycles, 2]}


# lock point and calibration

def calibration_units():
    """Pump units that the gain calibration forces, from the logic's calibration package."""
    import re
    match = re.search(r"CalUnits\s*=\s*6'd(\d+)", CAL_PACKAGE.read_text()) if CAL_PACKAGE.exists() else None
    if not match:
        raise ModelError(f"{CAL_PACKAGE} gives no CalUnits")
    return int(match.group(1))


def lock_voltage(coefficients, target, low=0.3, high=0.9):
    """vtune where a band's curve meets the target, inside low to high, or None."""
    from sim import fit
    return fit.tune_for(lambda vtune: curve_frequency(coefficients, vtune), target, low, high, points=601)


def calibrate(values, curves, mode):
    """Band and pump code as the calibration chooses them, by its arithmetic in Python.

    The band is the one whose frequency at vmid is nearest the target. The gain is the secant
    across the forced span vmid -/+ CalUnits units through R and the hold path, as the counts
    see it, and the pump code is the logic's gain target (sim.logic.gain_target) over the count
    difference that secant gives."""
    from sim.logic import GAIN_CYCLES, gain_target
    from sim.modes import PUMP_MIN
    plan = MODES[mode]
    vmid = values["vmid_v"]
    band = min(CODES, key=lambda code: abs(curve_frequency(curves[mode][code], vmid) - plan.target_hz))
    unit = (values["pump_up_a_1"] + values["pump_dn_a_1"]) / 2
    span = calibration_units() * unit * (values["filter_r_ohm"] + values["hold_ohm"])
    up = curve_frequency(curves[mode][band], vmid + span)
    down = curve_frequency(curves[mode][band], vmid - span)
    secant = (up - down) / (2 * span)
    counts = (up - down) / plan.ratio * GAIN_CYCLES / REFERENCE_HZ
    wanted = int(round(gain_target(plan) / counts))
    vlock = lock_voltage(curves[mode][band], plan.target_hz)
    return {"band": band, "pump": int(numpy.clip(wanted, PUMP_MIN, 63)), "wanted": wanted,
            "secant_hz_v": secant, "vtune_lock_v": vlock,
            "failed": int(vlock is None or not PUMP_MIN <= wanted <= 63)}


def loop_at(values, curves, mode, band, pump, vtune):
    """The loop equations at a lock point, with the pump's gain over detector pulses and the
    oscillator's load on vtune in C2. The varactors' lag is left out: it returns within a few
    nanoseconds, a degree of phase at the crossover."""
    from model.loop_equations import Loop
    unit = (values["pump_up_a_1"] + values["pump_dn_a_1"]) / 2 * values.get("pump_gain", 1.0)
    return Loop(icp_a=unit * pump, r_ohm=values["filter_r_ohm"], c1_f=values["filter_c1_f"],
                c2_f=values["filter_c2_f"] + values.get("tune_c_f", 0.0),
                kvco_hz_v=float(curve_gain(curves[mode][band], vtune)),
                ratio=MODES[mode].ratio, fref_hz=values["reference_hz"])


# figures

STEP_S = 300e-12
STEP_CYCLES = 10
# The equations are linear, so they are checked against the model with a step small enough
# that Kvco hardly moves with it.
CHECK_STEP_S = 30e-12
WINDOW_POINTS = 61


def worst_over_window(values, curves, mode, band, pump):
    """Bandwidth and phase margin over lock points from the low to the high vtmon threshold."""
    from model import loop_equations
    bandwidths, margins = [], []
    for vtune in numpy.linspace(values["vtmon_lo_v"], values["vtmon_hi_v"], WINDOW_POINTS):
        loop = loop_at(values, curves, mode, band, pump, vtune)
        bandwidths.append(loop_equations.bandwidth_hz(loop))
        margins.append(loop_equations.phase_margin_deg(loop))
    return min(bandwidths), max(bandwidths), min(margins)


def step_agreement_pct(model_errors, equation_errors):
    """Largest difference of two phase-error records as a share of the equations' largest correction."""
    model_errors = numpy.asarray(model_errors, dtype=float)
    equation_errors = numpy.asarray(equation_errors, dtype=float)
    if model_errors.shape != equation_errors.shape or model_errors.size < 2:
        raise ModelError("step records of unequal or too short length")
    correction = numpy.max(numpy.abs(equation_errors - equation_errors[0]))
    if not correction > 0:
        raise ModelError("the reference record shows no correction")
    return float(100 * numpy.max(numpy.abs(model_errors - equation_errors)) / correction)


def figures(folder, params, with_logic=True):
    """Bandwidth and phase margin per mode at the lock point of the codes that pll_ctrl's own
    calibration stored around the model, and over the lock window, checked against the model's
    own phase-step response, and the lock time of the same logic run.

    The calibration's arithmetic in Python is printed beside the logic's codes, and stands in for
    them only where the logic does not run (model_calibration_in_python = 1)."""
    from model import loop_equations
    folder = Path(folder)
    values, curves = read_parameters(params)
    stored = logic_run(params) if with_logic else {}
    found = {"model_calibration_in_python": int(not stored)}
    if "lock_time_us" in stored:
        found["lock_time_us"] = stored["lock_time_us"]
    for mode in MODES:
        # A calibration that fails on the pump code is reported, and the loop is taken at the
        # nearest code it accepts, so the rows still show how far off the loop is.
        chosen = calibrate(values, curves, mode)
        band = stored.get(f"cal_band_{mode}", chosen["band"])
        pump = stored.get(f"cal_pump_{mode}", chosen["pump"])
        vlock = lock_voltage(curves[mode][band], MODES[mode].target_hz)
        if vlock is None:
            raise ModelError(f"band {band} of the {mode} mode does not reach its target between 0.3 and 0.9 V")
        loop = loop_at(values, curves, mode, band, pump, vlock)
        low, high, margin = worst_over_window(values, curves, mode, band, pump)
        # The run without a step takes out the model's own static offset from pump mismatch
        # during the reset overlap, which the linear equations do not have.
        run = run_model(params, folder / f"step_{mode}", mode, band, pump, STEP_CYCLES + 1, vlock, CHECK_STEP_S)
        still = run_model(params, folder / f"still_{mode}", mode, band, pump, STEP_CYCLES + 1, vlock, 0.0)
        predicted = loop_equations.phase_errors(loop, STEP_S, STEP_CYCLES)
        small = loop_equations.phase_errors(loop, CHECK_STEP_S, STEP_CYCLES)
        found.update({
            f"{mode}_bw_mhz": loop_equations.bandwidth_hz(loop) / 1e6,
            f"{mode}_pm_deg": loop_equations.phase_margin_deg(loop),
            f"{mode}_bw_min_mhz": low / 1e6,
            f"{mode}_bw_max_mhz": high / 1e6,
            f"{mode}_pm_min_deg": margin,
            f"{mode}_band": band,
            f"{mode}_pump": pump,
            f"{mode}_band_python_cal": chosen["band"],
            f"{mode}_pump_python_cal": chosen["pump"],
            f"{mode}_pump_wanted_python_cal": chosen["wanted"],
            f"{mode}_cal_failed_python_cal": chosen["failed"],
            f"{mode}_vtune_lock_v": vlock,
            f"{mode}_kvco_lock_mhz_v": loop.kvco_hz_v / 1e6,
            f"{mode}_kvco_secant_mhz_v": chosen["secant_hz_v"] / 1e6,
            f"{mode}_step_correction_ps": float(predicted[0] - predicted[-1]) * 1e12,
            f"{mode}_step_model_vs_equations_pct": step_agreement_pct(run["phase_error_s"] - still["phase_error_s"], small),
        })
    return found


def logic_run(params):
    """Lock time and stored codes from pll_ctrl's bench around the model, or nothing where the
    logic fails; the lock time row then has no figure and fails, while the rest still prints."""
    from sim import logic
    try:
        return logic.lock_run(str(params))
    except Exception as error:
        print(f"logic around the model: {error}", file=sys.stderr)
        return {}


# deviation from transistors

RECORD_KEYS = ("ref_edge_s", "phase_error_s", "vtune_start_v", "band", "pump", "mode")


def deviation(params, mode, record, folder=None):
    """Model's deviation from a transistor run, in %: the largest difference of phase error per
    reference cycle as a share of the largest correction in the transistor run.

    The model starts from the run's first error less its static offset (lock_error_s), which
    the model does not have, and the offset is added back before the comparison. A record may
    give the run's free-running feedback period (free_period_s) and its vint start (vint_start_v,
    else vtune's)."""
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ModelError(f"the record lacks {', '.join(missing)}")
    if record["mode"] != mode:
        raise ModelError(f"the record is of the {record['mode']} mode, not {mode}")
    errors = numpy.asarray(record["phase_error_s"], dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not numpy.all(numpy.isfinite(errors)):
        raise ModelError("the record's phase errors are missing, too short or not finite")
    offset = float(record.get("lock_error_s", 0.0))
    vtune = float(record["vtune_start_v"])

    # Where the run measured its free-running feedback period, the model starts at the same
    # frequency, so a fit that is a little off does not show as a drift of the phase error.
    if "free_period_s" in record:
        _, curves = read_parameters(params)
        wanted = MODES[mode].ratio / float(record["free_period_s"])
        vtune = lock_voltage(curves[mode][int(record["band"])], wanted, 0.0, 1.2)
        if vtune is None:
            raise ModelError(f"band {record['band']} of the model never runs at {wanted / 1e9:.4f} GHz")
    folder = Path(folder) if folder else spice.workdir() / "model" / f"deviation_{mode}"
    vint = record.get("vint_start_v")
    run = run_model(params, folder, mode, record["band"], record["pump"], errors.size,
                    vtune, float(errors[0] - offset), None if vint is None else float(vint))
    correction = numpy.max(numpy.abs(errors - errors[0]))
    if not correction > 0:
        raise ModelError("the transistor run shows no correction")
    return float(100 * numpy.max(numpy.abs(run["phase_error_s"] + offset - errors)) / correction)


# settling of the model

SETTLE_TOLERANCE_S = 5e-12
SETTLE_CYCLES = 528
SETTLE_ERROR_S = 100e-12


def settling_time(edges, errors, tolerance=SETTLE_TOLERANCE_S):
    """Time from the first edge after which the phase error stays within tolerance, or nan."""
    edges = numpy.asarray(edges, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.size < 2 or not numpy.all(numpy.isfinite(errors)):
        raise ModelError("settling record of unequal length, too short or not finite")
    outside = numpy.nonzero(numpy.abs(errors) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        return math.nan
    return float(edges[outside[-1] + 1] - edges[0])


def band_step_voltage(curves, mode, band, vtune):
    """Tune change worth one band step of frequency at the lock point."""
    neighbour = band - 1 if band > 0 else band + 1
    step = abs(curve_frequency(curves[mode][neighbour], vtune) - curve_frequency(curves[mode][band], vtune))
    return float(step / curve_gain(curves[mode][band], vtune))


def steps(folder, params, codes):
    """The model after a 300 ps phase step and after the settling run's start (one band step of
    frequency off, 100 ps of phase): settling time to 5 ps, per mode, on the band and pump code
    of each mode in codes (as figures() gives them)."""
    folder = Path(folder)
    values, curves = read_parameters(params)
    found = {}
    for mode in MODES:
        band, pump = int(codes[f"{mode}_band"]), int(codes[f"{mode}_pump"])
        vlock = lock_voltage(curves[mode][band], MODES[mode].target_hz)
        if vlock is None:
            raise ModelError(f"band {band} of the {mode} mode does not reach its target between 0.3 and 0.9 V")
        phase = run_model(params, folder / f"phase_{mode}", mode, band, pump, SETTLE_CYCLES, vlock, STEP_S)
        offset = band_step_voltage(curves, mode, band, vlock)
        start = vlock + offset if vlock + offset <= 0.9 else vlock - offset
        frequency = run_model(params, folder / f"frequency_{mode}", mode, band, pump, SETTLE_CYCLES,
                              start, SETTLE_ERROR_S)
        found[f"{mode}_phase_step_settle_us"] = settling_time(phase["fb_edge_s"], phase["phase_error_s"]) * 1e6
        found[f"{mode}_frequency_step_settle_us"] = settling_time(frequency["fb_edge_s"], frequency["phase_error_s"]) * 1e6
        found[f"{mode}_frequency_step_peak_ps"] = float(numpy.max(numpy.abs(frequency["phase_error_s"]))) * 1e12
    return found


# command line

def transistor_records(mode):
    """Per-cycle records that the loop bench wrote at this corner, by run name."""
    import json
    base = spice.workdir() / "loop"
    records = {}
    for name in ("tencycle", "settle"):
        path = base / f"{name}_{mode}" / "cycles.json"
        if path.exists():
            records[name] = json.loads(path.read_text())
    return records


def main(argv):
    import argparse
    import os
    from sim import fit

    parser = argparse.ArgumentParser(description="real-number loop at the corner in CORNER")
    parser.add_argument("--mode", choices=sorted(MODES), default=os.environ.get("MODE") or None)
    options = parser.parse_args(argv[1:])
    folder = spice.workdir() / "model"
    print(f"corner = {spice.corner_name()}")

    fit_result = fit.load_or_make(folder / "fit")
    params = parameters(folder, fit_result, pump_figures_at(folder / "pump"))
    print(f"parameters: {params}")
    found = figures(folder, params)
    found.update(steps(folder / "steps", params, found))

    missing = []
    for mode in [options.mode] if options.mode else list(MODES):
        records = transistor_records(mode)
        if not records:
            missing.append(mode)
        for name, record in records.items():
            found[f"{mode}_{name}_model_dev_pct"] = deviation(params, mode, record, folder / f"deviation_{name}_{mode}")
        if records:
            found[f"{mode}_model_dev_pct"] = max(found[f"{mode}_{name}_model_dev_pct"] for name in records)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    if missing:
        print(f"no transistor record of the {' and '.join(missing)} mode at this corner: run make loop first",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
