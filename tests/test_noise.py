import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from model import loop_equations as equations
from model import noise_budget as budget
from sim import noise

CASES = Path(__file__).parent / "cases"
LOOP = equations.Loop(icp_a=200e-6, r_ohm=8.3e3, c1_f=40e-12, c2_f=2.6e-12, kvco_hz_v=250e6, ratio=32)
WIDE = numpy.geomspace(1.0, 1e11, 4001)


def second_order():
    """The loop without C2, whose noise bandwidth is (wn / 2) (zeta + 1 / (4 zeta)) in Hz."""
    loop = replace(LOOP, c2_f=0.0)
    gain = loop.icp_a * loop.kvco_hz_v / (loop.ratio * loop.c1_f)
    natural = math.sqrt(gain)
    damping = loop.r_ohm * loop.c1_f * natural / 2
    return loop, natural / 2 * (damping + 1 / (4 * damping))


def test_white_input_noise_through_a_known_loop():
    loop, noise_bandwidth = second_order()
    density = 1e-32
    shaped = budget.from_input(loop, WIDE, density * numpy.ones_like(WIDE))
    rms = budget.integrated_rms(WIDE, shaped, 1.0, 1e11, points=20000)
    assert rms == pytest.approx(math.sqrt(density * noise_bandwidth), rel=0.01)


def test_reference_floor_as_timing():
    # -150 dBc/Hz is 2e-15 rad^2/Hz; over (2 pi 240 MHz)^2 that is 8.795e-34 s^2/Hz
    assert budget.reference_timing(-150, 240e6) == pytest.approx(8.795e-34, rel=1e-3)
    assert budget.phase_to_dbc(budget.dbc_to_phase(-123.0)) == pytest.approx(-123.0)


def test_oscillator_noise_is_high_passed_by_the_loop():
    phase = 1e-12 * numpy.ones_like(WIDE)
    shaped = budget.from_oscillator(LOOP, WIDE, phase)
    carrier = LOOP.ratio * LOOP.fref_hz
    assert shaped[-1] == pytest.approx(1e-12 / (2 * math.pi * carrier) ** 2, rel=1e-3)
    assert shaped[0] < 1e-12 * shaped[-1]


def test_white_source_on_a_cosine_sensitivity():
    phases = 2 * math.pi * numpy.arange(32) / 32
    sensitivity = 1e13 * numpy.cos(phases)
    found = budget.oscillator_phase([1e6, 1e7], sensitivity, 1e-22)
    # the cycle's mean of cos^2 is 1/2
    expected = 0.5 * 1e26 * 1e-22 / (2 * math.pi * numpy.array([1e6, 1e7])) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_flicker_sees_only_the_mean_of_sensitivity_and_amplitude():
    phases = 2 * math.pi * numpy.arange(32) / 32
    symmetric = 1e13 * numpy.cos(phases)
    assert budget.oscillator_phase([1e5], symmetric, 0.0, 1e-11, 1e5)[0] == pytest.approx(0.0, abs=1e-30)
    offset = symmetric + 2e12
    found = budget.oscillator_phase([1e4], offset, 0.0, 1e-11, 1e5)[0]
    assert found == pytest.approx((2e12 * 1e-11) ** 2 * 10 / (2 * math.pi * 1e4) ** 2, rel=1e-9)


def test_pump_noise_matches_the_filter_voltage_it_makes():
    current = 1e-22 * numpy.ones_like(WIDE)
    impedance = numpy.abs(equations.impedance(LOOP, 2j * math.pi * WIDE)) ** 2
    assert budget.from_pump(LOOP, WIDE, current) == pytest.approx(
        budget.from_tune(LOOP, WIDE, impedance * current), rel=1e-12)


def test_integration_limits():
    frequency = numpy.geomspace(1e3, 1e9, 301)
    flat = 4e-30 * numpy.ones_like(frequency)
    assert budget.integrated_rms(frequency, flat, 1e4, 1e8) == pytest.approx(math.sqrt(4e-30 * (1e8 - 1e4)), rel=1e-4)
    falling = 1e-20 / frequency ** 2
    assert budget.integrated_rms(frequency, falling, 1e4, 1e8) == pytest.approx(
        math.sqrt(1e-20 * (1e-4 - 1e-8)), rel=1e-3)
    # the band's ends count, not the spectrum's
    assert budget.integrated_rms(frequency, flat, 1e4, 1e6) < 0.2 * budget.integrated_rms(frequency, flat, 1e4, 1e8)
    with pytest.raises(budget.BudgetError):
        budget.integrated_rms(frequency, flat, 1e2, 1e8)
    with pytest.raises(budget.BudgetError):
        budget.integrated_rms(frequency, flat, 1e4, 1e10)
    with pytest.raises(budget.BudgetError):
        budget.integrated_rms(frequency, flat, 1e8, 1e4)
    with pytest.raises(budget.BudgetError):
        budget.integrated_rms(frequency, -flat, 1e4, 1e8)


def test_budget_adds_in_power():
    frequency = numpy.geomspace(1e3, 1e9, 301)
    sources = {"small": 1e-30 * numpy.ones_like(frequency), "large": 3e-30 * numpy.ones_like(frequency)}
    total, each, shares = budget.budget(frequency, sources, 1e4, 1e8)
    assert total == pytest.approx(math.hypot(each["small"], each["large"]))
    assert shares["large"] == pytest.approx(75.0, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(100.0)
    with pytest.raises(budget.BudgetError):
        budget.budget(frequency, {}, 1e4, 1e8)


def test_edge_jitter_of_sampled_white_noise():
    # white noise of 1e-16 V^2/Hz up to 10 GHz, sampled at 240 MHz by a 1 V/ns edge
    frequency = numpy.geomspace(1e3, 1e10, 2001)
    density = 1e-16 * numpy.ones_like(frequency)
    found = noise.sampled_timing(frequency, density, 1e9, 240e6, grid=numpy.array([1e5, 1e7]))
    sigma = budget.edge_sigma(1e-16 * 1e10, 1e9)
    assert found == pytest.approx(budget.edge_timing_psd(sigma, 240e6) * numpy.ones(2), rel=0.03)
    with pytest.raises(budget.BudgetError):
        budget.edge_sigma(1e-6, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.sampled_timing(frequency, density, 1e9, 5e9)


def test_kick_response_phase_and_sign():
    period = 100e-12
    kicks = 1e-9 + numpy.arange(6) * (5 * period + period / 6) + 3e-12
    phases, shifts, shift = [], [], 0.0
    for kick in kicks:
        phase = 2 * math.pi * (((kick - 1e-9 + shift) / period) % 1)
        phases.append(phase)
        # a kick that advances the phase brings every later crossing earlier
        shift += 1e-3 * math.cos(phase) * period / (2 * math.pi)
        shifts.append(shift)
    crossings = []
    for n in range(-10, 80):
        time = 1e-9 + n * period
        passed = [value for kick, value in zip(kicks, shifts) if kick < time]
        crossings.append(time - (passed[-1] if passed else 0.0))
    found_phases, found_steps = noise.kick_response(numpy.array(crossings), kicks, 1e-15, period)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    assert found_steps == pytest.approx(1e-3 * numpy.cos(phases) / 1e-15, rel=1e-4, abs=1e8)


def test_kick_response_needs_crossings():
    with pytest.raises(noise.NoiseError):
        noise.kick_response(numpy.array([1e-9, 1.1e-9]), numpy.array([1.05e-9]), 1e-15, 100e-12)


def test_device_groups_from_a_raw_file():
    vectors = noise.read_raw(CASES / "noise_two_devices.txt")
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["xbias.rref", "xcp.xmsu"]
    assert totals["xcp.xmsu"] == pytest.approx([9e-18, 1e-20])
    pump = noise.group_density(vectors, lambda path: path.startswith("xcp."))
    assert pump == pytest.approx([9e-18, 1e-20])
    with pytest.raises(noise.NoiseError):
        noise.group_density(vectors, lambda path: path.startswith("xlpf."))


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_garbled.txt")
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(empty)


def test_spectrum_must_cover_the_grid():
    with pytest.raises(noise.NoiseError):
        noise.on_grid(numpy.array([1e4, 1e8]), numpy.array([1.0, 1.0]))


def test_gated_white_noise_keeps_the_duty_and_slow_noise_its_square():
    frequency = numpy.geomspace(1e3, 1e11, 3001)
    white = 1e-22 * numpy.ones_like(frequency)
    found = budget.gated([1e6], frequency, white, 0.1, 240e6)[0]
    assert found == pytest.approx(0.1 * 1e-22, rel=0.02)
    slow = numpy.where(frequency < 2e7, 1e-22, 1e-40)
    assert budget.gated([1e6], frequency, slow, 0.1, 240e6)[0] == pytest.approx(0.01 * 1e-22, rel=0.01)
    with pytest.raises(budget.BudgetError):
        budget.gated([1e6], frequency, white, 1.2, 240e6)
    with pytest.raises(budget.BudgetError):
        budget.fold([1e6], frequency[:1000], white[:1000], 240e6)
