"""Charge pump figures: up and down currents at three tune voltages, the reference spur, and the
charge per cycle with the phase error held off lock."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from sim import spice
from sim.modes import PUMP_NOMINAL, bits

REFERENCE_HZ = 240e6
TUNE_MV = (350, 600, 850)
KVCO_HIGH_HZ_PER_V = 250e6
SPUR_WINDOW = (9.0e-9, 4)
# The flip-flops and the self-biased receiver defeat gmin stepping, and ngspice then
# finds the operating point by source stepping. Only that message is let through.
STEPPING = ("gmin stepping failed",)


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent; positive when up is larger."""
    if up <= 0 or down <= 0:
        raise ValueError(f"pump currents must be positive, got up {up} and down {down}")
    return 200.0 * (up - down) / (up + down)


def worst_mismatch_pct(pairs):
    """The signed mismatch of largest size over (up, down) pairs."""
    values = [mismatch_pct(up, down) for up, down in pairs]
    if not values:
        raise ValueError("no pump currents given")
    return max(values, key=abs)


def tone_amplitude(time, signal, frequency, start, cycles):
    """Peak amplitude of one tone over whole cycles from start, after removing a straight line.

    The line takes out the slow drift of an unlocked integrator so it does not leak into the tone."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 8:
        raise ValueError("time and signal must be equal one-dimensional records")
    if not numpy.all(numpy.isfinite(signal)) or not numpy.all(numpy.diff(time) > 0):
        raise ValueError("record has gaps, repeats or non-finite values")
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    points = 64 * cycles
    grid = start + (stop - start) * numpy.arange(points) / points
    values = numpy.interp(grid, time, signal)
    values = values - numpy.polyval(numpy.polyfit(grid, values, 1), grid)
    phase = 2 * math.pi * frequency * (grid - start)
    inphase = 2 * numpy.mean(values * numpy.cos(phase))
    quadrature = 2 * numpy.mean(values * numpy.sin(phase))
    return math.hypot(inphase, quadrature)


def spur_from_ripple(ripple_v, kvco_hz_per_v, reference_hz=REFERENCE_HZ):
    """Narrowband FM sideband of a tune ripple, in dBc."""
    if ripple_v <= 0 or kvco_hz_per_v <= 0:
        raise ValueError(f"ripple {ripple_v} V and Kvco {kvco_hz_per_v} Hz/V must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


def read_ripple(path):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no tune waveform")
    time, columns = spice.read_wrdata(path)
    if not columns:
        raise spice.SimulationError(f"{path}: no tune column")
    start, cycles = SPUR_WINDOW
    return tone_amplitude(time, columns[0], REFERENCE_HZ, start, cycles)


POWER_FIGURES = ("refbuf_power_uw", "pfd_power_uw", "cp_power_uw", "vmid_power_uw")


def locked_run(workdir):
    """Tune ripple at the reference frequency in V, and block powers, from the spur bench."""
    folder = Path(workdir)
    found = spice.run("spur.sp", folder, params=bits(PUMP_NOMINAL, 6, "c"), may_fail=STEPPING)
    missing = [name for name in POWER_FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"spur bench printed no {', '.join(missing)}")
    return read_ripple(folder / "spur.txt"), {name: found[name] for name in POWER_FIGURES}


def ripple_v(workdir):
    return locked_run(workdir)[0]


def spur_dbc(workdir, kvco_hz_per_v):
    """Reference spur from the detector, pump and filter bench, run in workdir."""
    return spur_from_ripple(ripple_v(workdir), kvco_hz_per_v)


def currents(workdir):
    """Up and down currents in uA at each tune voltage, from the pump bench."""
    found = spice.run("pump_currents.sp", Path(workdir), params=bits(PUMP_NOMINAL, 6, "c"),
                      may_fail=STEPPING)
    table = {}
    for tune in TUNE_MV:
        keys = (f"up_{tune // 10}", f"dn_{tune // 10}")
        if any(key not in found for key in keys):
            raise spice.SimulationError(f"pump bench printed no currents at {tune} mV")
        table[tune] = (1e6 * found[keys[0]], -1e6 * found[keys[1]])
    return table


FILTER_FIGURES = ("filter_r_kohm", "filter_c1_pf", "filter_c2_pf", "filter_zero_mhz", "filter_pole_mhz", "hold_ohm")


def filter_figures(workdir):
    """Filter R, C1, C2, zero and third pole, and the hold path resistance."""
    found = spice.run("pump_filter.sp", Path(workdir), may_fail=STEPPING)
    missing = [name for name in FILTER_FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"filter bench printed no {', '.join(missing)}")
    return {name: found[name] for name in FILTER_FIGURES}


def figures(workdir, kvco_hz_per_v=KVCO_HIGH_HZ_PER_V):
    folder = Path(workdir)
    result = filter_figures(folder / "filter")
    table = currents(folder / "currents")
    for tune, (up, down) in table.items():
        result[f"pump_up_ua_{tune}mv"] = up
        result[f"pump_dn_ua_{tune}mv"] = down
        result[f"pump_mismatch_pct_{tune}mv"] = mismatch_pct(up, down)
    result["pump_worst_mismatch_pct"] = worst_mismatch_pct(table.values())
    ripple, power = locked_run(folder / "spur")
    result.update(power)
    result["ref_ripple_mv"] = 1e3 * ripple
    result["ref_spur_dbc"] = spur_from_ripple(ripple, kvco_hz_per_v)
    return result



# charge with the phase error held

CHARGE_CYCLES = 20
CHARGE_EDGE_S = 1.5e-9
# A cycle opens this long before its reference edge, so an early feedback edge of up to a
# nanosecond falls in the cycle that it belongs to.
CHARGE_LEAD_S = 1.2e-9


def cycle_charges(time, up, down, current, vdd, first_edge, cycles, period=1 / REFERENCE_HZ,
                  lead=CHARGE_LEAD_S):
    """Up-minus-down pulse width (s) and charge into the filter (C) of each reference cycle, each
    cycle opening lead before a reference edge from first_edge on."""
    time = numpy.asarray(time, dtype=float)
    signals = [numpy.asarray(signal, dtype=float) for signal in (up, down, current)]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals) or time.size < 8:
        raise ValueError("time, up, down and current must be equal one-dimensional records")
    if not numpy.all(numpy.diff(time) > 0) or not all(numpy.all(numpy.isfinite(s)) for s in signals):
        raise ValueError("record has gaps, repeats or non-finite values")
    starts = first_edge - lead + period * numpy.arange(cycles)
    if starts[0] < time[0] or starts[-1] + period > time[-1]:
        raise ValueError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not hold {cycles} cycles from {starts[0]:.4g} s")
    up, down, current = signals
    steps = numpy.diff(time)
    high_time = numpy.concatenate([[0.0], numpy.cumsum(steps * ((up[:-1] > vdd / 2).astype(float)
                                                                - (down[:-1] > vdd / 2)))])
    charge = numpy.concatenate([[0.0], numpy.cumsum(steps * (current[1:] + current[:-1]) / 2)])
    bounds = numpy.stack([starts, starts + period], axis=1)
    widths = numpy.diff(numpy.interp(bounds, time, high_time), axis=1)[:, 0]
    charges = numpy.diff(numpy.interp(bounds, time, charge), axis=1)[:, 0]
    return widths, charges


def charge_hold(folder, code, vtune, hold, free=False):
    """benches/pump_charge.sp with the feedback hold (s) late against the locked skew: the pump
    current (mean of the forced up and down currents) and each cycle's width and charge.

    The filter is held at vtune through 1 kohm, or let go at 1 ns where free is set."""
    vdd = spice.corner()["vdd"]
    found = spice.run("pump_charge.sp", Path(folder),
                      params=dict(vs=vtune, hold=hold, free=int(bool(free)), **bits(code, 6, "c")),
                      may_fail=STEPPING)
    if not (found.get("up_current", 0) > 0 and found.get("dn_current", 0) > 0):
        raise spice.SimulationError(f"{folder}: the charge bench printed no forced currents")
    time, columns = spice.read_wrdata(Path(folder) / "pump_charge.dat")
    if len(columns) < 5:
        raise spice.SimulationError(f"{folder}: the charge bench wrote {len(columns)} signals")
    _, _, up, down, current = columns[:5]
    widths, charges = cycle_charges(time, up, down, current, vdd, CHARGE_EDGE_S, CHARGE_CYCLES)
    return (found["up_current"] + found["dn_current"]) / 2, widths, charges


def charge_ratio(late, early):
    """Charge over Icp times width difference in each cycle, from two holds of opposite sign, so
    the charge that the pump puts in at zero width difference drops out."""
    (icp, late_widths, late_charges), (_, early_widths, early_charges) = late, early
    difference = late_widths - early_widths
    if numpy.any(numpy.abs(difference) < 20e-12):
        raise ValueError("the two holds differ by under 20 ps of pulse width in some cycle")
    return (late_charges - early_charges) / (icp * difference)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sim.pump",
                                     description="charge ratio with the phase error held, at the corner in CORNER")
    parser.add_argument("code", type=int, help="pump code")
    parser.add_argument("vtune", type=float, help="tune voltage (V)")
    parser.add_argument("hold_ps", type=float, help="feedback held this late and this early (ps)")
    parser.add_argument("--free", action="store_true", help="let the filter go at 1 ns, as in the loop")
    options = parser.parse_args(argv[1:])
    folder = spice.workdir() / "pump_charge"
    hold = options.hold_ps * 1e-12
    held = "free" if options.free else "held"
    runs = [charge_hold(folder / f"{sign}_{options.code}_{options.vtune:g}_{options.hold_ps:g}_{held}",
                        options.code, options.vtune, sign * hold, free=options.free) for sign in (1, -1)]
    ratio = charge_ratio(*runs)
    later = ratio[1:]
    print(f"first_cycle_ratio = {ratio[0]:.4g}")
    print(f"ratio_min = {later.min():.4g}")
    print(f"ratio_max = {later.max():.4g}")
    print(f"ratio_mean = {later.mean():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
