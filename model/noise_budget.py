"""Noise budget of the loop: jitter at the output by source, from sensitivities and device noise."""

import math

import numpy

from model import loop_equations

BOLTZMANN = 1.380649e-23


class BudgetError(ValueError):
    pass


def _positive_grid(frequency_hz, least=1):
    frequency = numpy.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size < least or not numpy.all(numpy.isfinite(frequency)):
        raise BudgetError(f"a spectrum needs {least} or more finite frequencies")
    if not numpy.all(frequency > 0) or not numpy.all(numpy.diff(frequency) > 0):
        raise BudgetError("a spectrum's frequencies must be positive and rising")
    return frequency


# units

def phase_to_time(phase_psd, carrier_hz):
    """Phase noise (rad^2/Hz) of a carrier as timing noise (s^2/Hz)."""
    return numpy.asarray(phase_psd, dtype=float) / (2 * math.pi * carrier_hz) ** 2


def dbc_to_phase(level_dbc):
    """Single-sideband level L (dBc/Hz) as the single-sided phase density 2 L (rad^2/Hz)."""
    return 2 * 10 ** (numpy.asarray(level_dbc, dtype=float) / 10)


def phase_to_dbc(phase_psd):
    return 10 * numpy.log10(numpy.asarray(phase_psd, dtype=float) / 2)


def fold(frequency_hz, noise_frequency_hz, noise_psd, rate_hz, weight=None):
    """Density at each frequency of a noise sampled or gated at a rate: the sum over images m of
    weight(m) S(|f + m rate|), with S straight on log-log axes and held at its ends.

    The images run as far as the noise spectrum reaches, which must be four rates or more."""
    frequency = _positive_grid(frequency_hz)
    source = _positive_grid(noise_frequency_hz, least=2)
    psd = numpy.asarray(noise_psd, dtype=float)
    if psd.shape != source.shape or not numpy.all(psd >= 0):
        raise BudgetError("a noise spectrum must be >= 0 on its own frequencies")
    if source[-1] < 4 * rate_hz:
        raise BudgetError("the noise spectrum ends below four times the rate")
    reach = int(source[-1] / rate_hz)
    images = numpy.arange(-reach, reach + 1)
    offset = numpy.clip(numpy.abs(frequency[:, None] + images[None, :] * rate_hz), source[0], source[-1])
    values = numpy.exp(numpy.interp(numpy.log(offset), numpy.log(source), numpy.log(psd + 1e-300)))
    weights = numpy.ones(images.size) if weight is None else weight(images)
    return values @ weights


def gated(frequency_hz, noise_frequency_hz, noise_psd, duty, rate_hz):
    """Density of a noise current that flows only for a share duty of every period.

    The gate's Fourier coefficients are duty sinc(m duty), so white noise keeps about duty of its
    power and slow noise duty squared."""
    if not 0 < duty < 1:
        raise BudgetError(f"duty {duty} is no share of the period")
    return fold(frequency_hz, noise_frequency_hz, noise_psd, rate_hz,
                lambda images: (duty * numpy.sinc(images * duty)) ** 2)


def edge_timing_psd(sigma_s, edge_rate_hz):
    """Single-sided timing density (s^2/Hz) of independent edge errors of rms sigma_s at a rate.

    Every edge is a sample, so the error's whole variance lands below half the edge rate."""
    if not sigma_s >= 0 or not edge_rate_hz > 0:
        raise BudgetError("edge jitter needs sigma >= 0 and a positive edge rate")
    return 2 * sigma_s ** 2 / edge_rate_hz


def edge_sigma(noise_v2, slew_v_s):
    """Timing error of an edge: rms noise voltage at the crossing over the slew rate there."""
    if not noise_v2 >= 0 or not slew_v_s > 0:
        raise BudgetError("edge jitter needs a noise power >= 0 and a positive slew rate")
    return math.sqrt(noise_v2) / slew_v_s


# oscillator from the impulse sensitivity function

def oscillator_phase(frequency_hz, sensitivity, white, flicker=None, flicker_hz=1.0):
    """Free-running phase density (rad^2/Hz) of one noise source of the oscillator.

    sensitivity is the phase step per charge (rad/C) at equally spaced points of the cycle, white
    the source's white current density there (A^2/Hz), and flicker its signed flicker amplitude
    there (A/sqrt(Hz) at flicker_hz). A white source adds its power over the cycle, while a slow
    one sees only the cycle's mean of sensitivity times amplitude."""
    frequency = _positive_grid(frequency_hz)
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    white = numpy.broadcast_to(numpy.asarray(white, dtype=float), sensitivity.shape)
    if sensitivity.ndim != 1 or sensitivity.size < 4 or not numpy.all(numpy.isfinite(sensitivity)):
        raise BudgetError("the sensitivity needs four or more finite points over the cycle")
    if not numpy.all(white >= 0):
        raise BudgetError("white current densities must be >= 0")
    rate = numpy.mean(sensitivity ** 2 * white) * numpy.ones_like(frequency)
    if flicker is not None:
        flicker = numpy.broadcast_to(numpy.asarray(flicker, dtype=float), sensitivity.shape)
        rate = rate + numpy.mean(sensitivity * flicker) ** 2 * flicker_hz / frequency
    return rate / (2 * math.pi * frequency) ** 2


def tune_phase(frequency_hz, tune_psd, kvco_hz_v):
    """Free-running phase density (rad^2/Hz) from voltage noise (V^2/Hz) on the tune input."""
    frequency = _positive_grid(frequency_hz)
    return (kvco_hz_v / frequency) ** 2 * numpy.asarray(tune_psd, dtype=float)


# loop shaping, all as timing density at the output (s^2/Hz)

def high_pass(loop, frequency_hz, timing_psd):
    """Timing noise that enters at the oscillator or after it inside the loop, through 1 / (1 + G)."""
    frequency = _positive_grid(frequency_hz)
    shaping = numpy.abs(1 / (1 + loop_equations.open_loop(loop, frequency))) ** 2
    return shaping * numpy.asarray(timing_psd, dtype=float)


def from_oscillator(loop, frequency_hz, phase_psd):
    """Oscillator phase noise through the loop's high pass."""
    return high_pass(loop, frequency_hz, phase_to_time(phase_psd, loop.ratio * loop.fref_hz))


def from_input(loop, frequency_hz, timing_psd):
    """Timing noise at the detector's inputs (reference or feedback edge) through the low pass H."""
    frequency = _positive_grid(frequency_hz)
    return numpy.abs(loop_equations.closed_loop(loop, frequency)) ** 2 * numpy.asarray(timing_psd, dtype=float)


def from_pump(loop, frequency_hz, current_psd):
    """Current noise (A^2/Hz) at the pump output, through the filter into the tune input."""
    frequency = _positive_grid(frequency_hz)
    impedance = numpy.abs(loop_equations.impedance(loop, 2j * math.pi * frequency)) ** 2
    return from_tune(loop, frequency, impedance * numpy.asarray(current_psd, dtype=float))


def from_tune(loop, frequency_hz, tune_psd):
    """Voltage noise (V^2/Hz) at the tune input with the pump open, around the loop."""
    return from_oscillator(loop, frequency_hz, tune_phase(frequency_hz, tune_psd, loop.kvco_hz_v))


def reference_timing(level_dbc, reference_hz):
    """Timing density of a reference with a flat phase noise floor."""
    return phase_to_time(dbc_to_phase(level_dbc), reference_hz)


# integration

def integrated_rms(frequency_hz, timing_psd, low_hz, high_hz, points=2000):
    """rms (s) of a timing density from low_hz to high_hz, straight lines on log-log axes.

    The band must lie inside the spectrum's frequencies."""
    frequency = _positive_grid(frequency_hz, least=2)
    density = numpy.asarray(timing_psd, dtype=float)
    if density.shape != frequency.shape or not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise BudgetError("a timing density must be finite, >= 0 and on the spectrum's frequencies")
    if not 0 < low_hz < high_hz:
        raise BudgetError(f"integration band {low_hz} to {high_hz} Hz is empty")
    if low_hz < frequency[0] * (1 - 1e-9) or high_hz > frequency[-1] * (1 + 1e-9):
        raise BudgetError(f"integration band {low_hz:.3g} to {high_hz:.3g} Hz leaves the spectrum "
                          f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    grid = numpy.geomspace(low_hz, high_hz, points)
    floor = 1e-300
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density + floor)))
    return math.sqrt(numpy.trapezoid(values, grid))


def budget(frequency_hz, sources, low_hz, high_hz):
    """Jitter of each source and of their sum in power (s rms), and each source's share in %."""
    if not sources:
        raise BudgetError("the budget holds no source")
    each = {name: integrated_rms(frequency_hz, density, low_hz, high_hz) for name, density in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    shares = {name: 100 * value ** 2 / total ** 2 if total > 0 else 0.0 for name, value in each.items()}
    return total, each, shares
