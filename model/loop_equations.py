"""Linear equations of the charge-pump loop: open-loop gain, margins, bandwidth and step response."""

import math
from dataclasses import dataclass, replace

import numpy
from scipy.linalg import expm


@dataclass(frozen=True)
class Loop:
    """Pump current (A), filter (ohm, F), oscillator gain (Hz/V), divider ratio and reference (Hz)."""
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_v: float
    ratio: int
    fref_hz: float = 240e6

    def check(self):
        values = (self.icp_a, self.r_ohm, self.c1_f, self.kvco_hz_v, self.ratio, self.fref_hz)
        if not all(numpy.isfinite(v) and v > 0 for v in values) or not (self.c2_f >= 0):
            raise ValueError(f"loop values must be positive: {self}")
        return self


def impedance(loop, s):
    """Filter impedance seen by the pump, (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    total = loop.c1_f + loop.c2_f
    series = loop.c1_f * loop.c2_f / total
    return (1 + s * loop.r_ohm * loop.c1_f) / (s * total * (1 + s * loop.r_ohm * series))


def open_loop(loop, frequency_hz):
    """Phase-domain open-loop gain: (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N."""
    s = 2j * math.pi * numpy.asarray(frequency_hz, dtype=float)
    return loop.icp_a * impedance(loop, s) * loop.kvco_hz_v / (s * loop.ratio)


def closed_loop(loop, frequency_hz):
    """Phase transfer from the reference to the feedback, G / (1 + G)."""
    gain = open_loop(loop, frequency_hz)
    return gain / (1 + gain)


def _bisect(function, low, high, steps=100):
    """Root of function between low and high (log scale); the signs at the ends must differ."""
    flow = function(low)
    if flow * function(high) > 0:
        raise ValueError(f"no crossing between {low:.4g} and {high:.4g} Hz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (flow > 0):
            low, flow = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(loop):
    """Frequency where |G| falls through one. |G| only falls with frequency in this loop."""
    loop.check()
    return _bisect(lambda f: abs(open_loop(loop, f)) - 1, 1.0, 1e11)


def phase_margin_deg(loop):
    return 180.0 + math.degrees(numpy.angle(open_loop(loop, crossover_hz(loop))))


def bandwidth_hz(loop):
    """Closed-loop -3 dB bandwidth: the highest frequency where |H| falls through 1/sqrt(2).

    H peaks above one near crossover, so we search down from well above it."""
    crossing = crossover_hz(loop)
    grid = numpy.geomspace(crossing / 100, crossing * 100, 2001)
    level = abs(closed_loop(loop, grid)) - 1 / math.sqrt(2)
    above = numpy.nonzero(level > 0)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("the closed loop has no -3 dB point near crossover")
    last = above[-1]
    return _bisect(lambda f: abs(closed_loop(loop, f)) - 1 / math.sqrt(2), grid[last], grid[last + 1])


def figures(loop):
    return {"crossover_hz": crossover_hz(loop), "phase_margin_deg": phase_margin_deg(loop),
            "bandwidth_hz": bandwidth_hz(loop)}


def pump_code(loop, unit_a, bandwidth_target_hz, lowest=1, highest=63):
    """Pump code of unit_a steps whose bandwidth is nearest the target, within the code range."""
    def distance(code):
        return abs(math.log(bandwidth_hz(replace(loop, icp_a=code * unit_a)) / bandwidth_target_hz))
    return min(range(lowest, highest + 1), key=distance)


# step response in discrete time

def _propagator(loop, current, duration):
    """Exact change of (vint, vtune, advance) over a time with a constant pump current.

    advance is how much earlier, in seconds, the feedback edge comes: Kvco / f integrated over vtune."""
    g = 1.0 / loop.r_ohm
    c2 = loop.c2_f if loop.c2_f > 0 else 1e-18
    oscillator = loop.ratio * loop.fref_hz
    system = numpy.zeros((4, 4))
    system[0, :2] = (-g / loop.c1_f, g / loop.c1_f)
    system[1, :2] = (g / c2, -g / c2)
    system[1, 3] = current / c2
    system[2, 1] = loop.kvco_hz_v / oscillator
    return expm(system * duration)


def phase_errors(loop, step_s, cycles):
    """Phase error (feedback minus reference, s) at the start of each of cycles + 1 reference cycles.

    Each cycle the pump drives Icp for the error's length (up when the feedback is late), then the
    filter and oscillator run free for the rest of the reference period. The loop starts in lock."""
    loop.check()
    period = 1.0 / loop.fref_hz
    state = numpy.zeros(4)
    state[3] = 1.0
    errors = [step_s]
    for _ in range(cycles):
        error = errors[-1]
        width = min(abs(error), period)
        current = loop.icp_a if error > 0 else -loop.icp_a
        state[2] = 0.0
        state = _propagator(loop, current, width) @ state
        state = _propagator(loop, 0.0, period - width) @ state
        errors.append(error - state[2])
    return numpy.array(errors)


def predicted_correction(loop, step_s, cycles):
    """How much of a phase step the loop removes in the given number of reference cycles."""
    errors = phase_errors(loop, step_s, cycles)
    return float(errors[0] - errors[-1])
