import math
from dataclasses import replace

import numpy
import pytest

from model import loop_equations as equations

UNIT = 200e-6 / 28
NOMINAL = equations.Loop(icp_a=200e-6, r_ohm=8.3e3, c1_f=40e-12, c2_f=2.6e-12, kvco_hz_v=250e6, ratio=32)


def second_order():
    """Loop without C2: G = K (1 + s tau) / s^2, solved by hand."""
    loop = replace(NOMINAL, c2_f=0.0)
    gain = loop.icp_a * loop.kvco_hz_v / (loop.ratio * loop.c1_f)
    tau = loop.r_ohm * loop.c1_f
    return loop, gain, tau


def test_crossover_and_margin_without_c2():
    loop, gain, tau = second_order()
    # |G| = 1: w^4 = K^2 (1 + w^2 tau^2)
    square = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    crossing = math.sqrt(square)
    assert equations.crossover_hz(loop) == pytest.approx(crossing / (2 * math.pi), rel=1e-6)
    assert equations.phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(crossing * tau)), abs=1e-4)


def test_bandwidth_without_c2():
    loop, gain, tau = second_order()
    natural = math.sqrt(gain)
    damping = tau * natural / 2
    spread = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    assert equations.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-5)


def test_margin_with_crossover_between_zero_and_pole():
    zero = 1 / (NOMINAL.r_ohm * NOMINAL.c1_f)
    pole = (NOMINAL.c1_f + NOMINAL.c2_f) / (NOMINAL.r_ohm * NOMINAL.c1_f * NOMINAL.c2_f)
    crossing = math.sqrt(zero * pole)
    ratio = math.sqrt(pole / zero)
    # |G(w)| = Icp Kvco / (N (C1 + C2) w^2) |1 + j w / zero| / |1 + j w / pole|, one at the mean
    icp = crossing ** 2 / ratio * NOMINAL.ratio * (NOMINAL.c1_f + NOMINAL.c2_f) / NOMINAL.kvco_hz_v
    loop = replace(NOMINAL, icp_a=icp)
    assert equations.crossover_hz(loop) == pytest.approx(crossing / (2 * math.pi), rel=1e-6)
    expected = math.degrees(math.atan(ratio) - math.atan(1 / ratio))
    assert equations.phase_margin_deg(loop) == pytest.approx(expected, abs=1e-4)


def test_plan_figures():
    found = equations.figures(NOMINAL)
    assert found["crossover_hz"] == pytest.approx(1.94e6, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(62.2, abs=0.2)
    assert found["bandwidth_hz"] == pytest.approx(2.97e6, rel=0.01)


def test_bandwidth_follows_pump_current():
    low = equations.bandwidth_hz(replace(NOMINAL, icp_a=14 * UNIT))
    high = equations.bandwidth_hz(NOMINAL)
    assert 1.5 < high / low < 2.1


def test_pump_code_for_bandwidth():
    target = equations.bandwidth_hz(replace(NOMINAL, icp_a=33 * UNIT))
    assert equations.pump_code(NOMINAL, UNIT, target) == 33
    assert equations.pump_code(NOMINAL, 2 * UNIT, target) in (16, 17)


def test_first_cycle_correction_by_hand():
    loop = replace(NOMINAL, c2_f=0.0)
    step = 20e-12
    period = 1 / loop.fref_hz
    icp = loop.icp_a
    # vtune is Icp R during the pulse on top of the charge on C1, then the charge alone
    area = icp * loop.r_ohm * step + icp * step ** 2 / (2 * loop.c1_f) + icp * step / loop.c1_f * (period - step)
    advance = loop.kvco_hz_v * area / (loop.ratio * loop.fref_hz)
    errors = equations.phase_errors(loop, step, 1)
    assert errors[1] == pytest.approx(step - advance, rel=1e-3)


def test_step_shrinks_with_either_sign():
    rising = equations.phase_errors(NOMINAL, 300e-12, 10)
    falling = equations.phase_errors(NOMINAL, -300e-12, 10)
    assert numpy.all(numpy.diff(rising) < 0)
    assert numpy.allclose(falling, -rising, rtol=1e-9)
    assert equations.predicted_correction(NOMINAL, 300e-12, 10) == pytest.approx(91e-12, rel=0.02)


def test_garbled_loop_fails():
    with pytest.raises(ValueError):
        equations.crossover_hz(replace(NOMINAL, r_ohm=-8.3e3))
    with pytest.raises(ValueError):
        equations.phase_errors(replace(NOMINAL, kvco_hz_v=float("nan")), 300e-12, 10)
