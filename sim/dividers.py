"""Divider chain and output buffer: division checks, output swing, duty and supply currents."""

from pathlib import Path

import numpy

from sim import lock, spice

DECK = "div2.sp"
AMPLITUDE = 0.4
WORST_INPUT_HZ = 8.5e9
SETTLE = 3e-9

# bias currents per mode, as the bias block sources them
BIAS = {
    "lo": {"ib_a": 50e-6, "ib_b": 50e-6, "ib_buf": 50e-6, "ib_c2c": 50e-6},
    "hi": {"ib_a": 50e-6, "ib_b": 50e-6, "ib_buf": 50e-6, "ib_c2c": 50e-6},
}

# runs of the chain: (name, mode for the bias, input frequency, divide by 8)
RUNS = [
    ("lo", "lo", 4.8e9, False),
    ("hi", "hi", 7.68e9, True),
    ("worst5", "lo", WORST_INPUT_HZ, False),
    ("worst8", "hi", WORST_INPUT_HZ, True),
]

# divide-by-5 states outside its cycle, given as the flip-flops' inverted outputs, and one by-8 state
START_DECK = "div58.sp"
START_STATES = [(False, (1, 0, 1)), (False, (0, 1, 0)), (False, (0, 0, 0)), (True, (1, 0, 1))]
START_CLOCK_HZ = WORST_INPUT_HZ / 4

SUPPLIES = {"i_a": "div_a", "i_b": "div_b", "i_buf": "outbuf", "i_c2c": "cml2cmos",
            "i_div58": "div58"}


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
    """True when every output period after start spans exactly ratio clock periods.

    A dead or wrong output is a False answer; a clock that does not toggle is an error."""
    clock_edges = crossings(time, clock, clock_level, start=start)
    if clock_edges.size < 2:
        raise MeasurementError("the clock does not toggle after start")
    out_edges = crossings(time, divided, divided_level, start=start)
    if out_edges.size < periods + 1:
        return False
    if out_edges[-1] > clock_edges[-1]:
        out_edges = out_edges[out_edges <= clock_edges[-1]]
        if out_edges.size < periods + 1:
            return False
    counts = numpy.diff(numpy.searchsorted(clock_edges, out_edges))
    return bool(numpy.all(counts == ratio))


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


def stop_time(input_hz, sel8):
    """Long enough for three feedback edges after the settling time."""
    ratio = 32 if sel8 else 20
    return SETTLE + 3.3 * ratio / input_hz


def run_chain(folder, mode, input_hz, sel8):
    vdd = spice.corner()["vdd"]
    params = dict(BIAS[mode], fin=input_hz, amp=AMPLITUDE, sel8=int(sel8),
                  tstop=stop_time(input_hz, sel8), tsettle=SETTLE)
    printed = spice.run(DECK, folder, params=params)
    time, (clock, half, quarter, converted, feedback, load) = spice.read_wrdata(folder / "chain.txt")
    start = SETTLE

    # a stage whose clock is missing because the stage before it failed is not ok either
    checks = {"a": division_ok(time, clock, half, 2, start)}
    checks["b"] = checks["a"] and division_ok(time, half, quarter, 2, start)
    checks["c2c"] = (checks["b"]
                     and division_ok(time, quarter, converted, 1, start, divided_level=vdd / 2)
                     and converted[time > start].min() < 0.1 * vdd
                     and converted[time > start].max() > 0.9 * vdd)
    checks["div58"] = checks["c2c"] and division_ok(time, converted, feedback, 8 if sel8 else 5,
                                                    start, clock_level=vdd / 2,
                                                    divided_level=vdd / 2)
    result = {"checks": checks}
    for key, name in SUPPLIES.items():
        if key not in printed:
            raise MeasurementError(f"{folder}: supply current {key} not printed")
        result[name] = -printed[key]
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


def start_ok(folder, sel8, state):
    """True when the divider by 5 or 8, forced into a start state, divides from its third period."""
    ratio = 8 if sel8 else 5
    period = ratio / START_CLOCK_HZ
    params = dict(fin=START_CLOCK_HZ, sel8=int(sel8), s1=state[0], s2=state[1], s3=state[2],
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


def figures(workdir):
    workdir = Path(workdir)
    jobs = [("chain", workdir / name, mode, input_hz, sel8) for name, mode, input_hz, sel8 in RUNS]
    jobs += [("start", workdir / f"start_{index}", sel8, state)
             for index, (sel8, state) in enumerate(START_STATES)]
    answers = spice.parallel(_one_run, jobs)
    results = dict(zip([name for name, *_ in RUNS], answers[:len(RUNS)]))

    found = {}
    for block in ("a", "b", "c2c", "div58"):
        ok = all(result["checks"][block] for result in results.values())
        found[f"div_{block}_ok" if block in ("a", "b") else f"{block}_ok"] = int(ok)
    found["div58_start_ok"] = int(all(answers[len(RUNS):]))

    for mode in ("lo", "hi"):
        result = results[mode]
        for name in SUPPLIES.values():
            found[f"{mode}_{name}_ma"] = 1e3 * result[name]
        if "swing" in result:
            found[f"{mode}_out_swing_mvppd"] = 1e3 * result["swing"]
            found[f"{mode}_out_duty_pct"] = result["duty"]
        if "c2c_duty" in result:
            found[f"{mode}_c2c_duty_pct"] = result["c2c_duty"]

    if all(f"{mode}_out_swing_mvppd" in found for mode in ("lo", "hi")):
        found["out_swing_mvppd"] = worst([found[f"{m}_out_swing_mvppd"] for m in ("lo", "hi")],
                                         min)
        found["out_duty_err_pct"] = worst([abs(found[f"{m}_out_duty_pct"] - 50)
                                           for m in ("lo", "hi")], max)
    return found


def lowest_passing(rows):
    """Lowest amplitude from which every larger amplitude passes, or None."""
    lowest = None
    for amplitude, passed in reversed(rows):
        if not passed:
            break
        lowest = amplitude
    return lowest


# sensitivity of the first divider, run by hand: python3 -m sim.dividers sensitivity

SENSE_FREQUENCIES = (4.2e9, 6.0e9, 7.68e9, 8.5e9)
SENSE_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4)


def _sense_run(job):
    folder, input_hz, amplitude = job
    stop = SETTLE + 20 / input_hz
    params = dict(BIAS["hi"], fin=input_hz, amp=amplitude, sel8=1, tstop=stop, tsettle=SETTLE)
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


if __name__ == "__main__":
    import sys
    if sys.argv[1:] != ["sensitivity"]:
        sys.exit("usage: python3 -m sim.dividers sensitivity")
    found, free_hz = sensitivity(spice.workdir() / "dividers_sense")
    print(f"corner = {spice.corner_name()}")
    print(f"free-running output of A with no input: {free_hz / 1e9:.3f} GHz")
    for frequency, entry in found.items():
        print(f"{frequency / 1e9:5.2f} GHz  A from {entry['a']} V  A and B from {entry['ab']} V")
