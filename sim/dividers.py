"""Divider chain and output buffer: division checks, output swing, duty and supply currents."""

from pathlib import Path

import numpy

from sim import lock, spice
from sim.modes import MODES

DECK = "div2.sp"
AMPLITUDE = 0.4
SETTLE = 3e-9

# The chain is also run at each mode's highest measured oscillator frequency plus this margin.
TOP_MARGIN = 1.05

# An output edge may wander this share of a clock period over the window and still count as locked.
PHASE_TOLERANCE = 0.25

# divide-by-5 states outside its cycle, given as the flip-flops' inverted outputs, and one by-8 state
START_DECK = "div58.sp"
START_STATES = [(False, (1, 0, 1)), (False, (0, 1, 0)), (False, (0, 0, 0)), (True, (1, 0, 1))]

SUPPLIES = {"i_a": "div_a", "i_b": "div_b", "i_buf": "outbuf", "i_c2c": "cml2cmos",
            "i_div58": "div58"}
REFERENCES = {"ib_a": "div_a", "ib_b": "div_b", "ib_buf": "outbuf", "ib_c2c": "cml2cmos"}


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and signal must be 1-D arrays of one length")
    if time.size < 3:
        raise MeasurementError("signal has fewer than 3 points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("signal holds NaN or infinite values")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


def crossings(time, value, level=0.0, rising=True, start=0.0):
    """Interpolated times where the signal crosses level upward (or downward) after start."""
    found = lock.crossings(*_checked(time, value), level, rising)
    return found[found >= start]


def division_ok(time, clock, divided, ratio, start=0.0, clock_level=0.0, divided_level=0.0,
                periods=2):
    """True when the output edges after start sit ratio clock periods apart at a steady phase.

    A dead or wrong output is a False answer; a clock that does not toggle is an error."""
    clock_edges = crossings(time, clock, clock_level, start=start)
    if clock_edges.size < 2:
        raise MeasurementError("the clock does not toggle after start")
    out_edges = crossings(time, divided, divided_level, start=start)
    out_edges = out_edges[(out_edges >= clock_edges[0]) & (out_edges <= clock_edges[-1])]
    if out_edges.size < periods + 1:
        return False

    # An output edge can land on a clock edge, so we place it on the clock's count by
    # interpolation instead of counting whole edges, which would then differ by one.
    place = numpy.interp(out_edges, clock_edges, numpy.arange(clock_edges.size))
    drift = place - ratio * numpy.arange(place.size)
    return bool(drift.max() - drift.min() <= PHASE_TOLERANCE)


def duty_pct(time, value, level=0.0, start=0.0):
    """Mean share of each full period that the signal spends above level, in percent."""
    rises = crossings(time, value, level, rising=True, start=start)
    falls = crossings(time, value, level, rising=False, start=start)
    if rises.size < 3:
        raise MeasurementError("fewer than two full periods for a duty cycle")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError("a period without exactly one falling edge")
        high.append((inside[0] - first) / (second - first))
    return 100.0 * float(numpy.mean(high))


def swing_pp(time, value, level=0.0, start=0.0):
    """Smallest peak-to-peak value over the full periods after start."""
    time, value = _checked(time, value)
    rises = crossings(time, value, level, start=start)
    if rises.size < 2:
        raise MeasurementError("fewer than one full period for a swing")
    swings = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = value[(time >= first) & (time < second)]
        swings.append(inside.max() - inside.min())
    return float(min(swings))


def worst(values, pick):
    """The worst of per-mode values: pick is min or max."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")
    for value in values:
        if not numpy.isfinite(value):
            raise MeasurementError("a value is not finite")
    return pick(values)


def stop_time(input_hz, ratio):
    """Long enough for three feedback edges after the settling time."""
    return SETTLE + 3.3 * ratio / input_hz


def chain_params(mode, input_hz, amplitude=AMPLITUDE, tstop=None):
    entry = MODES[mode]
    return dict(fin=input_hz, amp=amplitude, mode=entry.mode, sel8=entry.sel8,
                tstop=tstop or stop_time(input_hz, entry.ratio), tsettle=SETTLE)


def tops_checked(tops_hz):
    """Each mode's highest oscillator frequency, in Hz, as the oscillator bench measured it."""
    if not isinstance(tops_hz, dict) or set(tops_hz) != set(MODES):
        raise MeasurementError(f"tops must be given for exactly the modes {sorted(MODES)}")
    for mode, top in tops_hz.items():
        if not (isinstance(top, (int, float)) and numpy.isfinite(top) and top > 0):
            raise MeasurementError(f"the {mode} top {top!r} is not a positive frequency")
        if top < 1e9:
            raise MeasurementError(f"the {mode} top {top!r} is under 1 GHz; give it in Hz")
    return dict(tops_hz)


def run_chain(folder, mode, input_hz):
    vdd = spice.corner()["vdd"]
    ratio = MODES[mode].ratio
    printed = spice.run(DECK, folder, params=chain_params(mode, input_hz))
    time, (clock, half, quarter, converted, feedback, load) = spice.read_wrdata(folder / "chain.txt")
    start = SETTLE

    # a stage whose clock is missing because the stage before it failed is not ok either
    checks = {"a": division_ok(time, clock, half, 2, start)}
    checks["b"] = checks["a"] and division_ok(time, half, quarter, 2, start)
    checks["c2c"] = (checks["b"]
                     and division_ok(time, quarter, converted, 1, start, divided_level=vdd / 2)
                     and converted[time > start].min() < 0.1 * vdd
                     and converted[time > start].max() > 0.9 * vdd)
    checks["div58"] = checks["c2c"] and division_ok(time, converted, feedback, ratio // 4,
                                                    start, clock_level=vdd / 2,
                                                    divided_level=vdd / 2)
    result = {"checks": checks, "input_hz": input_hz}
    for key, name in SUPPLIES.items():
        if key not in printed:
            raise MeasurementError(f"{folder}: supply current {key} not printed")
        result[name] = -printed[key]
    for key, name in REFERENCES.items():
        if key not in printed:
            raise MeasurementError(f"{folder}: bias current {key} not printed")
        result[f"{name}_bias"] = printed[key]
    try:
        result["swing"] = swing_pp(time, load, start=start)
        result["duty"] = duty_pct(time, load, start=start)
    except MeasurementError:
        if checks["a"]:
            raise
        # no half-rate clock reaches the load, so its rows are left out and fail as missing
    if checks["c2c"]:
        result["c2c_duty"] = duty_pct(time, converted, vdd / 2, start=start)
    return result


def start_ok(folder, sel8, state, clock_hz):
    """True when the divider by 5 or 8, forced into a start state, divides from its third period."""
    ratio = 8 if sel8 else 5
    period = ratio / clock_hz
    params = dict(fin=clock_hz, sel8=int(sel8), s1=state[0], s2=state[1], s3=state[2],
                  tstop=6 * period)
    spice.run(START_DECK, folder, params=params)
    if "non-existent node" in (folder / "ngspice.log").read_text():
        raise MeasurementError(f"{folder}: a start state names a node the divider does not have")
    vdd = spice.corner()["vdd"]
    time, (clock, feedback) = spice.read_wrdata(folder / "div58.txt")
    return division_ok(time, clock, feedback, ratio, 2 * period, clock_level=vdd / 2,
                       divided_level=vdd / 2)


def _one_run(job):
    kind, folder, *rest = job
    return run_chain(folder, *rest) if kind == "chain" else start_ok(folder, *rest)


def figures(workdir, tops_hz, count=None):
    """Division, swing, duty and currents of the chain in both modes.

    Each mode runs at its target for the output rows and at its top (tops_hz, the oscillator
    bench's highest frequency of the same corner) plus TOP_MARGIN for division."""
    workdir = Path(workdir)
    tops = tops_checked(tops_hz)
    runs = [(mode, mode, MODES[mode].target_hz) for mode in MODES]
    runs += [(f"{mode}_top", mode, TOP_MARGIN * tops[mode]) for mode in MODES]
    start_clock_hz = TOP_MARGIN * max(tops.values()) / 4

    jobs = [("chain", workdir / name, mode, input_hz) for name, mode, input_hz in runs]
    jobs += [("start", workdir / f"start_{index}", sel8, state, start_clock_hz)
             for index, (sel8, state) in enumerate(START_STATES)]
    answers = spice.parallel(_one_run, jobs, count=count)
    results = dict(zip([name for name, *_ in runs], answers[:len(runs)]))

    found = {}
    for block in ("a", "b", "c2c", "div58"):
        ok = all(result["checks"][block] for result in results.values())
        found[f"div_{block}_ok" if block in ("a", "b") else f"{block}_ok"] = int(ok)
    found["div58_start_ok"] = int(all(answers[len(runs):]))

    for mode in MODES:
        top = results[f"{mode}_top"]
        found[f"{mode}_top_input_ghz"] = top["input_hz"] / 1e9
        found[f"{mode}_top_div_a_ok"] = int(top["checks"]["a"])
        found[f"{mode}_top_chain_ok"] = int(top["checks"]["div58"])

        result = results[mode]
        for name in SUPPLIES.values():
            found[f"{mode}_{name}_ma"] = 1e3 * result[name]
        for name in REFERENCES.values():
            found[f"{mode}_{name}_bias_ua"] = 1e6 * result[f"{name}_bias"]
        if "swing" in result:
            found[f"{mode}_out_swing_mvppd"] = 1e3 * result["swing"]
            found[f"{mode}_out_duty_pct"] = result["duty"]
        if "c2c_duty" in result:
            found[f"{mode}_c2c_duty_pct"] = result["c2c_duty"]

    if all(f"{mode}_out_swing_mvppd" in found for mode in MODES):
        found["out_swing_mvppd"] = worst([found[f"{m}_out_swing_mvppd"] for m in MODES], min)
        found["out_duty_err_pct"] = worst([abs(found[f"{m}_out_duty_pct"] - 50) for m in MODES],
                                          max)
    return found


def lowest_passing(rows):
    """Lowest amplitude from which every larger amplitude passes, or None."""
    lowest = None
    for amplitude, passed in reversed(rows):
        if not passed:
            break
        lowest = amplitude
    return lowest


# sensitivity and highest input of the first divider, run by hand:
# python3 -m sim.dividers sensitivity, or python3 -m sim.dividers highest lo|hi

SENSE_FREQUENCIES = (4.2e9, 6.0e9, 7.68e9, 8.5e9)
SENSE_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
HIGHEST_STEP_HZ = 50e6


def _sense_run(job):
    folder, input_hz, amplitude = job
    params = chain_params("hi", input_hz, amplitude, tstop=SETTLE + 20 / input_hz)
    spice.run(DECK, folder, params=params)
    time, (clock, half, quarter, *_) = spice.read_wrdata(folder / "chain.txt")
    if amplitude == 0:
        edges = crossings(time, half, start=SETTLE)
        return float((edges.size - 1) / (edges[-1] - edges[0])) if edges.size > 2 else 0.0
    first = division_ok(time, clock, half, 2, SETTLE)
    both = first and division_ok(time, half, quarter, 2, SETTLE)
    return first, both


def sensitivity(workdir, frequencies=SENSE_FREQUENCIES, amplitudes=SENSE_AMPLITUDES):
    """Smallest drive per side (V peak) at which A, and A with B, divide, per input frequency."""
    workdir = Path(workdir)
    jobs = [(workdir / f"sense_{index}", f, a) for index, (f, a) in
            enumerate((f, a) for f in frequencies for a in amplitudes)]
    jobs.append((workdir / "free", 5e9, 0))
    answers = spice.parallel(_sense_run, jobs)
    table = {}
    for (folder, f, a), answer in zip(jobs[:-1], answers[:-1]):
        table.setdefault(f, []).append((a, answer))
    for f, rows in table.items():
        rows.sort()
        table[f] = {key: lowest_passing([(a, answer[index]) for a, answer in rows])
                    for index, key in ((0, "a"), (1, "ab"))}
    return table, answers[-1]


def highest_input(workdir, mode, low_hz, high_hz, step_hz=HIGHEST_STEP_HZ):
    """Highest input, to within step_hz, at which divider A divides in a mode.

    We bisect between low_hz, which must divide, and high_hz, which must not."""
    workdir = Path(workdir)

    def divides(input_hz):
        folder = workdir / f"{mode}_{input_hz / 1e6:.0f}mhz"
        return run_chain(folder, mode, input_hz)["checks"]["a"]

    if not divides(low_hz):
        raise MeasurementError(f"divider A does not divide at {low_hz / 1e9:.3f} GHz")
    if divides(high_hz):
        return high_hz
    while high_hz - low_hz > step_hz:
        middle = (low_hz + high_hz) / 2
        if divides(middle):
            low_hz = middle
        else:
            high_hz = middle
    return low_hz


if __name__ == "__main__":
    import sys
    command = sys.argv[1:]
    if command == ["sensitivity"]:
        found, free_hz = sensitivity(spice.workdir() / "dividers_sense")
        print(f"corner = {spice.corner_name()}")
        print(f"free-running output of A with no input: {free_hz / 1e9:.3f} GHz")
        for frequency, entry in found.items():
            print(f"{frequency / 1e9:5.2f} GHz  A from {entry['a']} V  A and B from {entry['ab']} V")
    elif len(command) == 2 and command[0] == "highest" and command[1] in MODES:
        mode = command[1]
        target = MODES[mode].target_hz
        highest = highest_input(spice.workdir() / "dividers_highest", mode, target, 1.25 * target)
        print(f"corner = {spice.corner_name()}")
        print(f"{mode}_div_a_highest_ghz = {highest / 1e9:.3f}")
    else:
        sys.exit("usage: python3 -m sim.dividers sensitivity|highest lo|hi")
