"""Lock measurements on simulated loop waveforms."""

import numpy


class MeasurementError(ValueError):
    pass


def _series(time, signal, name="signal"):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasurementError(f"{name}: {signal.shape} samples against {time.shape} time points")
    if time.size < 3:
        raise MeasurementError(f"{name}: only {time.size} samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise MeasurementError(f"{name}: not a number in the waveform")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError(f"{name}: time runs backwards")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses level, linearly interpolated."""
    time, signal = _series(time, signal)
    above = signal >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_edges(time, signal, vdd, rising=True):
    """Edges of a logic signal at vdd/2. The signal must swing across most of the rail."""
    time, signal = _series(time, signal)
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V")
    if signal.max() < 0.8 * vdd or signal.min() > 0.2 * vdd:
        raise MeasurementError(
            f"logic signal spans {signal.min():.3f} to {signal.max():.3f} V, not a {vdd} V swing")
    return crossings(time, signal, vdd / 2, rising)


def reference_period(ref_edges):
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    if ref_edges.size < 3:
        raise MeasurementError(f"{ref_edges.size} reference edges, need at least 3")
    periods = numpy.diff(ref_edges)
    period = numpy.median(periods)
    if period <= 0 or numpy.max(numpy.abs(periods - period)) > 0.05 * period:
        raise MeasurementError("reference edges are not periodic")
    return period


def windows(ref_edges, start, stop):
    """One window a reference cycle, centred on its edge and inside [start, stop]."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    half = reference_period(ref_edges) / 2
    inside = (ref_edges - half >= start) & (ref_edges + half <= stop)
    centres = ref_edges[inside]
    if centres.size == 0:
        raise MeasurementError("no whole reference cycle in the run")
    return numpy.column_stack([centres - half, centres + half]), centres


def cycle_table(ref_edges, fb_edges, start, stop):
    """Per reference cycle: feedback edges, phase error (fb minus ref, s) and running slip count.

    Each cycle looks for its feedback edge within half a period of where the last cycle found
    one, so an error beyond half a period is followed. A tristate detector slips once the
    error passes a whole period, which counts as a cycle with no feedback edge (fb late) or
    two (fb early). The phase error is nan in a slipped cycle."""
    bounds, centres = windows(ref_edges, start, stop)
    period = bounds[0, 1] - bounds[0, 0]
    fb_edges = numpy.sort(numpy.asarray(fb_edges, dtype=float))
    counts, error = [], []
    lead = 0.0
    for centre in centres:
        low, high = centre + lead - period / 2, centre + lead + period / 2
        if low < start or high > stop:
            break
        found = fb_edges[(fb_edges >= low) & (fb_edges < high)]
        if found.size != 1:
            counts.append(found.size)
            error.append(numpy.nan)
            continue
        value = found[0] - centre
        if abs(value) >= period:
            counts.append(0 if value > 0 else 2)
            error.append(numpy.nan)
            lead = value - numpy.sign(value) * period
            continue
        counts.append(1)
        error.append(value)
        lead = value
    if not counts:
        raise MeasurementError("no whole reference cycle in the run")
    counts = numpy.array(counts)
    size = counts.size

    # running count of reference minus feedback edges
    difference = numpy.cumsum(1 - counts)
    return {"fb_per_ref": counts, "phase_error": numpy.array(error), "ref_minus_fb": difference,
            "ref_edges": centres[:size], "bounds": bounds[:size]}


def slips(table):
    """Cycles where the running count of reference minus feedback edges moves."""
    return int(numpy.count_nonzero(table["fb_per_ref"] != 1))


def cycles_between(edges, marks):
    """Oscillator edges in each interval between consecutive marks (feedback edges).

    A feedback edge follows an oscillator edge by the dividers' fixed delay. Where that delay sits
    near a whole number of oscillator periods, picoseconds of drift would move an edge from one
    interval to the next, so the marks are first moved to half a period after their oscillator edge."""
    edges = numpy.sort(numpy.asarray(edges, dtype=float))
    marks = numpy.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasurementError(f"{marks.size} marks, need at least 2")
    if edges.size < 3:
        raise MeasurementError("no oscillator edges")
    if edges[0] > marks[0] or edges[-1] < marks[-1]:
        raise MeasurementError("oscillator waveform does not cover the feedback edges")
    period = numpy.median(numpy.diff(edges))
    before = numpy.clip(numpy.searchsorted(edges, marks, side="right") - 1, 0, edges.size - 1)
    lag = numpy.mod(marks - edges[before], period)
    centre = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * lag / period))) / (2 * numpy.pi) * period
    moved = marks - centre + period / 2
    if edges[0] > moved[0] or edges[-1] < moved[-1]:
        raise MeasurementError("oscillator waveform does not cover the feedback edges")
    index = numpy.searchsorted(edges, moved, side="left")
    return numpy.diff(index)


def oscillator_edges(time, positive, negative, minimum_swing=0.05):
    """Rising zero crossings of the differential oscillator output."""
    time, positive = _series(time, positive, "oscillator p")
    _, negative = _series(time, negative, "oscillator n")
    difference = positive - negative
    if numpy.ptp(difference) < 2 * minimum_swing:
        raise MeasurementError(f"oscillator swing {numpy.ptp(difference):.3f} V differential")
    return crossings(time, difference, 0.0)


def _value_at(time, signal, points):
    if numpy.any(points < time[0]) or numpy.any(points > time[-1]):
        raise MeasurementError("window outside the waveform")
    return numpy.interp(points, time, signal)


def filter_charge(time, vtune, vint, c1, c2, bounds):
    """Net charge into the loop filter over each window: C1 dV(vint) + C2 dV(vtune)."""
    time, vtune = _series(time, vtune, "vtune")
    _, vint = _series(time, vint, "vint")
    if not (c1 > 0 and c2 > 0):
        raise MeasurementError(f"filter capacitors {c1}, {c2}")
    bounds = numpy.asarray(bounds, dtype=float)
    step_int = numpy.diff(_value_at(time, vint, bounds), axis=1)[:, 0]
    step_tune = numpy.diff(_value_at(time, vtune, bounds), axis=1)[:, 0]
    return c1 * step_int + c2 * step_tune


def current_charge(time, current, bounds):
    """Charge of a current over each window (trapezoidal)."""
    time, current = _series(time, current, "current")
    cumulative = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)])
    bounds = numpy.asarray(bounds, dtype=float)
    return numpy.diff(_value_at(time, cumulative, bounds), axis=1)[:, 0]


def average_power(time, supply_current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over [start, stop]."""
    time, supply_current = _series(time, supply_current, "supply current")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"power window {start} to {stop} outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    values = numpy.interp(points, time, supply_current)
    mean = numpy.sum(numpy.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start)
    if mean <= 0:
        raise MeasurementError(f"mean supply current {mean:.3e} A flows into the supply")
    return vdd * mean


def settled(table, tail=0.2, tolerance=5e-12, blocks=4, since=None):
    """Settling run verdict: no slip, and the phase error steady within tolerance over the tail,
    which is the cycles that begin at or after since where that is given.

    Steady is judged on the means of a few blocks of the tail, not on single cycles, because
    edges found between coarse time steps scatter by several ps from cycle to cycle."""
    error = table["phase_error"]
    count = error.size
    if since is None:
        last = error[int(numpy.floor(count * (1 - tail))):]
    else:
        last = error[table["bounds"][:, 0] >= since]
    if last.size < 8 * blocks:
        raise MeasurementError(f"only {last.size} cycles in the settled part")
    result = {"slips": slips(table), "final_phase_error": numpy.nan, "drift": numpy.nan,
              "spread": numpy.nan, "rms": numpy.nan}
    if not numpy.any(numpy.isnan(last)):
        means = [chunk.mean() for chunk in numpy.array_split(last, blocks)]
        result.update(final_phase_error=float(last.mean()), drift=float(numpy.ptp(means)),
                      spread=float(numpy.ptp(last)), rms=float(last.std()))
    result["locked"] = result["slips"] == 0 and bool(result["drift"] <= tolerance)
    return result


def step_correction(error, lock_error=0.0, drift=0.0):
    """Phase correction by the loop over the run: the free-running error less the last error.

    Free running, the error grows by drift (feedback period less reference period) a cycle from
    its first value. drift is one value for every cycle, or one a cycle (one fewer than the
    errors) where the free-running period moves. The correction is signed so that a step the
    loop shrinks gives a positive one."""
    error = numpy.asarray(error, dtype=float)
    if error.size < 2 or not numpy.all(numpy.isfinite(error[[0, -1]])):
        raise MeasurementError("a correction needs a first and a last phase error")
    step = error[0] - lock_error
    if step == 0:
        raise MeasurementError("no step to correct")
    drift = numpy.asarray(drift, dtype=float)
    if drift.ndim == 0:
        drift = numpy.full(error.size - 1, float(drift))
    if drift.shape != (error.size - 1,) or not numpy.all(numpy.isfinite(drift)):
        raise MeasurementError(f"{drift.size} drift values for {error.size - 1} cycles")
    free = error[0] + numpy.sum(drift)
    return float(numpy.sign(step) * (free - error[-1]))


def settling_fit(edges, index=None, shortest=1e-9, longest=1e-6):
    """Least-squares fit of edge times to t_n = t0 + n T + A exp(-t_n / tau), the edges of an
    oscillator whose period settles exponentially to T. index numbers the edges (0, 1, 2, ... by
    default). Returns the settled period, tau, the rms residual and what settling_edges needs."""
    edges = numpy.asarray(edges, dtype=float)
    index = numpy.arange(edges.size, dtype=float) if index is None else numpy.asarray(index, dtype=float)
    if edges.ndim != 1 or index.shape != edges.shape:
        raise MeasurementError(f"{index.size} edge numbers for {edges.size} edges")
    if edges.size < 6:
        raise MeasurementError(f"{edges.size} edges, a settling fit needs at least 6")
    if not (numpy.all(numpy.isfinite(edges)) and numpy.all(numpy.isfinite(index))):
        raise MeasurementError("not a number among the edges")
    if numpy.any(numpy.diff(edges) <= 0) or numpy.any(numpy.diff(index) <= 0):
        raise MeasurementError("edges or their numbers do not increase")
    if not 0 < shortest < longest:
        raise MeasurementError(f"time constants {shortest} to {longest}")
    origin, first = edges[0], index[0]
    span = index[-1] - first

    # t0, T and A are linear once tau is fixed, so only tau is searched
    def solve(tau):
        basis = numpy.column_stack([numpy.ones(edges.size), (index - first) / span,
                                    numpy.exp(-(edges - origin) / tau)])
        coefficients = numpy.linalg.lstsq(basis, edges - origin, rcond=None)[0]
        residual = edges - origin - basis @ coefficients
        return coefficients, float(numpy.sqrt(numpy.mean(residual ** 2)))

    from scipy.optimize import minimize_scalar
    grid = numpy.geomspace(shortest, longest, 121)
    best = int(numpy.argmin([solve(tau)[1] for tau in grid]))
    low, high = numpy.log(grid[max(best - 1, 0)]), numpy.log(grid[min(best + 1, grid.size - 1)])
    found = minimize_scalar(lambda value: solve(numpy.exp(value))[1], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-4})
    tau = float(numpy.exp(found.x))
    (offset, slope, amplitude), rms = solve(tau)
    return {"period": float(slope / span), "tau": tau, "amplitude": float(amplitude), "rms": rms,
            "origin": float(origin + offset), "first": float(first), "start": float(origin),
            "count": int(edges.size)}


def settling_edges(fitted, index):
    """Edge times of a settling fit (settling_fit) at edge numbers index, also beyond the fit."""
    index = numpy.asarray(index, dtype=float)
    if not numpy.all(numpy.isfinite(index)):
        raise MeasurementError("not a number among the edge numbers")
    linear = fitted["origin"] + fitted["period"] * (index - fitted["first"])

    # t_n is on both sides, and a few substitutions settle it because the settling term moves slowly
    edges = linear
    for _ in range(20):
        moved = linear + fitted["amplitude"] * numpy.exp(-(edges - fitted["start"]) / fitted["tau"])
        if numpy.all(numpy.abs(moved - edges) < 1e-18):
            return moved
        edges = moved
    raise MeasurementError("settling fit does not give its edges (settling term too steep)")


def step_verdict(table, osc_per_fb, charge, ratio, gain_sign=1, lock_error=0.0, drift=0.0,
                 predicted=None):
    """Ten-cycle verdict: one fb edge per ref cycle, N oscillator cycles per fb cycle, pump
    charge of the sign that shrinks the step in every cycle, and a correction of at least half
    of what the loop equations predict for the same cycles (predicted, s).

    The step is the phase error less lock_error, the static error of the locked loop. A late
    feedback edge needs the oscillator faster, so positive charge for a positive gain."""
    fb_per_ref = numpy.asarray(table["fb_per_ref"])
    error = numpy.asarray(table["phase_error"])
    osc_per_fb = numpy.asarray(osc_per_fb)
    charge = numpy.asarray(charge, dtype=float)
    if charge.shape != error.shape:
        raise MeasurementError(f"{charge.size} charges for {error.size} cycles")
    if osc_per_fb.size == 0 or fb_per_ref.size == 0:
        raise MeasurementError("no cycles to judge")
    if gain_sign not in (1, -1):
        raise MeasurementError(f"gain sign {gain_sign}")
    if predicted is None or not predicted > 0:
        raise MeasurementError(f"predicted correction {predicted}")
    single = fb_per_ref == 1
    wanted = numpy.sign(error[single] - lock_error) * gain_sign
    right = numpy.sign(charge[single]) == wanted
    result = {
        "fb_per_ref_min": int(fb_per_ref.min()),
        "fb_per_ref_max": int(fb_per_ref.max()),
        "osc_per_fb_min": int(osc_per_fb.min()),
        "osc_per_fb_max": int(osc_per_fb.max()),
        "charge_right_cycles": int(numpy.count_nonzero(right)),
        "cycles": int(error.size),
        "correction": numpy.nan,
    }
    result["charge_sign"] = 1 if bool(numpy.all(right)) and right.size == error.size else -1
    if bool(numpy.all(single)):
        result["correction"] = step_correction(error, lock_error, drift)
    result["shrinks"] = bool(result["correction"] >= 0.5 * predicted)
    result["locked"] = (bool(numpy.all(single)) and bool(numpy.all(osc_per_fb == ratio))
                        and result["charge_sign"] == 1 and result["shrinks"])
    return result


def _integral_at(time, signal, points):
    """Integral of the piecewise-linear signal from the first sample to each point."""
    cumulative = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    index = numpy.clip(numpy.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    value = numpy.interp(points, time, signal)
    return cumulative[index] + (points - time[index]) * (signal[index] + value) / 2


def cycle_means(time, signal, bounds):
    """Mean of a signal over each window (one row of start and stop a cycle), integrated on the
    signal's own time grid."""
    time, signal = _series(time, signal)
    bounds = numpy.asarray(bounds, dtype=float)
    if bounds.ndim != 2 or bounds.shape[1] != 2 or bounds.shape[0] == 0:
        raise MeasurementError(f"windows of shape {bounds.shape}, not one start and stop a cycle")
    if numpy.any(bounds[:, 1] <= bounds[:, 0]):
        raise MeasurementError("a window ends before it starts")
    if bounds.min() < time[0] or bounds.max() > time[-1]:
        raise MeasurementError("window outside the waveform")
    area = numpy.diff(_integral_at(time, signal, bounds.ravel()).reshape(bounds.shape), axis=1)[:, 0]
    return area / (bounds[:, 1] - bounds[:, 0])


# A tone below about 3 bins over the window is the settling's own trend, which the straight
# line leaves behind and the Hann window's main lobe (two bins either side) spreads over the
# lowest bins, so only bins from LOWEST_TONE_BIN up are taken as tones.
LOWEST_TONE_BIN = 3
SHORTEST_TONE_SERIES = 16


def largest_tone(times, values, lowest=LOWEST_TONE_BIN):
    """Frequency and amplitude of the largest tone in an evenly spaced series (one value a
    reference cycle), after taking off the mean and a straight-line trend.

    The series is Hann windowed. The tone is the largest bin from bin lowest up that stands above
    both neighbours, and its frequency and amplitude are read between bins from the ratio of the
    peak bin to its larger neighbour, so a tone between bins loses no amplitude. Where no bin
    stands out the spectrum falls from bin lowest, and that bin is given."""
    times, values = _series(times, values, "series")
    if times.size < SHORTEST_TONE_SERIES:
        raise MeasurementError(f"{times.size} values, a tone needs at least {SHORTEST_TONE_SERIES}")
    steps = numpy.diff(times)
    spacing = numpy.median(steps)
    if spacing <= 0 or numpy.max(numpy.abs(steps - spacing)) > 0.05 * spacing:
        raise MeasurementError("the series is not evenly spaced")

    # trend off, Hann window
    count = times.size
    index = numpy.arange(count)
    residual = values - numpy.polyval(numpy.polyfit(index, values, 1), index)
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * index / count)
    spectrum = numpy.abs(numpy.fft.rfft(residual * window)) * 2 / numpy.sum(window)
    if count % 2 == 0:
        spectrum[-1] /= 2
    if spectrum.size < lowest + 2:
        raise MeasurementError(f"{count} values leave no bin above bin {lowest}")

    # A bin on the flank of a lower peak is no tone, so the peak must stand above both neighbours.
    padded = numpy.concatenate([spectrum, [0.0]])
    peaks = [k for k in range(lowest, spectrum.size)
             if padded[k] >= padded[k - 1] and padded[k] >= padded[k + 1]]
    place, amplitude = float(lowest), float(spectrum[lowest])

    # peak between bins
    if peaks:
        peak = max(peaks, key=lambda k: spectrum[k])
        above = peak + 1 < spectrum.size and spectrum[peak + 1] >= spectrum[peak - 1]
        neighbour = peak + 1 if above else peak - 1
        ratio = spectrum[neighbour] / spectrum[peak] if spectrum[peak] > 0 else 0.0
        offset = max((2 * ratio - 1) / (ratio + 1), 0.0)
        amplitude = spectrum[peak]
        if offset > 0:
            amplitude *= numpy.pi * offset * (1 - offset ** 2) / numpy.sin(numpy.pi * offset)
        place = peak + offset * (neighbour - peak)
    return {"frequency": float(place / (count * spacing)), "amplitude": float(amplitude),
            "bin": float(place), "resolution": float(1 / (count * spacing))}


def fm_sideband_dbc(gain, amplitude, frequency):
    """Sideband of a tone of amplitude (V) at frequency (Hz) on the tune voltage of an oscillator
    of gain (Hz/V), narrowband FM, in dBc."""
    if not frequency > 0:
        raise MeasurementError(f"tone frequency {frequency} Hz")
    if not (numpy.isfinite(gain) and numpy.isfinite(amplitude) and amplitude >= 0):
        raise MeasurementError(f"gain {gain} Hz/V, amplitude {amplitude} V")
    return float(20 * numpy.log10(abs(gain) * amplitude / (2 * frequency)))
