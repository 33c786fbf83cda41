import numpy
import pytest

from sim import dividers

TIME = numpy.linspace(0, 10e-9, 20001)


def square(frequency, duty=0.5, low=-0.3, high=0.3, delay=0.0):
    phase = ((TIME - delay) * frequency) % 1.0
    return numpy.where(phase < duty, high, low)


def sine(frequency, amplitude=0.3):
    return amplitude * numpy.sin(2 * numpy.pi * frequency * TIME)


def pulses(rises, width, low=-0.3, high=0.3):
    signal = numpy.full_like(TIME, low)
    for rise in rises:
        signal[(TIME >= rise) & (TIME < rise + width)] = high
    return signal


# edges

def test_rising_edges_of_a_sine():
    edges = dividers.crossings(TIME, sine(1e9))
    assert edges.size == 9
    assert numpy.allclose(numpy.diff(edges), 1e-9, rtol=1e-4)
    assert edges[0] == pytest.approx(1e-9, rel=1e-3)


def test_falling_edges_sit_half_a_period_later():
    rises = dividers.crossings(TIME, sine(1e9))
    falls = dividers.crossings(TIME, sine(1e9), rising=False)
    assert falls[0] == pytest.approx(0.5e-9, rel=1e-3)
    assert rises[0] - falls[0] == pytest.approx(0.5e-9, rel=1e-3)


# division

def test_divide_by_two_passes():
    assert dividers.division_ok(TIME, sine(4e9), square(2e9, delay=0.03e-9), 2)


def test_wrong_ratio_fails():
    assert not dividers.division_ok(TIME, sine(4e9), square(2e9, delay=0.03e-9), 3)
    assert not dividers.division_ok(TIME, sine(4e9), square(4e9, delay=0.03e-9), 2)


def test_divide_by_five_and_eight():
    clock = sine(4e9)
    assert dividers.division_ok(TIME, clock, square(0.8e9, duty=0.4, delay=0.03e-9), 5)
    assert dividers.division_ok(TIME, clock, square(0.5e9, delay=0.03e-9), 8)
    assert not dividers.division_ok(TIME, clock, square(0.5e9, delay=0.03e-9), 5)


def test_a_missing_output_pulse_fails():
    divided = square(1e9, delay=0.1e-9)
    divided[(TIME > 4.05e-9) & (TIME < 4.6e-9)] = -0.3
    assert not dividers.division_ok(TIME, sine(2e9), divided, 2)


@pytest.mark.parametrize("offset", [-1e-12, 1e-12])
def test_output_edges_on_the_clock_edges_pass(offset):
    # the clock rises at every whole nanosecond, and the output edges straddle those edges
    rises = [2e-9 + offset, 5e-9 - offset, 8e-9 + offset]
    assert dividers.division_ok(TIME, sine(1e9), pulses(rises, 1.5e-9), 3)


def test_an_output_off_by_one_clock_period_fails():
    assert dividers.division_ok(TIME, sine(1e9), pulses([1.5e-9, 4.5e-9, 7.5e-9], 1.5e-9), 3)
    assert not dividers.division_ok(TIME, sine(1e9), pulses([1.5e-9, 4.5e-9, 8.5e-9], 1.5e-9), 3)
    assert not dividers.division_ok(TIME, sine(1e9), pulses([1.5e-9, 5.5e-9, 8.5e-9], 1.5e-9), 3)


def test_a_free_running_divider_fails():
    # ratio 2.08, as divider A runs free above its highest input
    assert not dividers.division_ok(TIME, sine(4e9), square(4e9 / 2.08, delay=0.03e-9), 2)
    assert dividers.division_ok(TIME, sine(4e9), square(4e9 / 2.0, delay=0.03e-9), 2)


def test_dead_output_fails_without_error():
    assert not dividers.division_ok(TIME, sine(4e9), numpy.zeros_like(TIME) + 0.5, 2)


def test_dead_clock_is_an_error():
    with pytest.raises(dividers.MeasurementError):
        dividers.division_ok(TIME, numpy.zeros_like(TIME), square(2e9), 2)


# duty and swing

def test_duty_of_a_forty_percent_square():
    assert dividers.duty_pct(TIME, square(1e9, duty=0.4, delay=0.1e-9)) == pytest.approx(40, abs=0.1)


def test_duty_of_the_inverted_square():
    assert dividers.duty_pct(TIME, -square(1e9, duty=0.4, delay=0.1e-9)) == pytest.approx(60, abs=0.1)


def test_duty_follows_the_level():
    rail = square(1e9, duty=0.5, low=0.0, high=1.2, delay=0.1e-9)
    assert dividers.duty_pct(TIME, rail, level=0.6) == pytest.approx(50, abs=0.1)
    with pytest.raises(dividers.MeasurementError):
        dividers.duty_pct(TIME, rail)


def test_swing_of_a_sine():
    assert dividers.swing_pp(TIME, sine(1e9, 0.3)) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_swing_takes_the_smaller_cycle(first, second):
    signal = numpy.where(TIME < 5e-9, first, second) * numpy.sin(2 * numpy.pi * 1e9 * TIME)
    assert dividers.swing_pp(TIME, signal) == pytest.approx(2 * min(first, second), rel=1e-2)


@pytest.mark.parametrize("values", [[410.0, 650.0], [650.0, 410.0]])
def test_worst_swing_is_the_smaller(values):
    assert dividers.worst(values, min) == 410.0


@pytest.mark.parametrize("values", [[0.4, 2.5], [2.5, 0.4]])
def test_worst_duty_error_is_the_larger(values):
    assert dividers.worst(values, max) == 2.5


# garbled input

def test_garbled_inputs_raise():
    with pytest.raises(dividers.MeasurementError):
        dividers.crossings(TIME, sine(1e9)[:-5])
    broken = sine(1e9)
    broken[100] = numpy.nan
    with pytest.raises(dividers.MeasurementError):
        dividers.duty_pct(TIME, broken)
    with pytest.raises(dividers.MeasurementError):
        dividers.swing_pp(TIME[::-1], sine(1e9))
    with pytest.raises(dividers.MeasurementError):
        dividers.worst([], min)
    with pytest.raises(dividers.MeasurementError):
        dividers.worst([1.0, float("nan")], max)


def test_flat_signal_has_no_swing():
    with pytest.raises(dividers.MeasurementError):
        dividers.swing_pp(TIME, numpy.zeros_like(TIME))


# sensitivity table

def test_lowest_passing_amplitude():
    rows = [(0.05, False), (0.1, True), (0.15, True), (0.2, True)]
    assert dividers.lowest_passing(rows) == 0.1


def test_a_pass_below_a_failure_does_not_count():
    rows = [(0.05, True), (0.1, False), (0.15, True), (0.2, True)]
    assert dividers.lowest_passing(rows) == 0.15
    assert dividers.lowest_passing([(0.1, True), (0.2, False)]) is None


# mode runs

def test_chain_params_follow_the_mode_table():
    low = dividers.chain_params("lo", 4.8e9)
    high = dividers.chain_params("hi", 7.68e9)
    assert (low["mode"], low["sel8"]) == (0, 0)
    assert (high["mode"], high["sel8"]) == (1, 1)
    assert high["tstop"] == pytest.approx(dividers.SETTLE + 3.3 * 32 / 7.68e9)
    assert low["tstop"] == pytest.approx(dividers.SETTLE + 3.3 * 20 / 4.8e9)


def test_tops_are_taken_in_hertz():
    tops = {"lo": 5.37e9, "hi": 8.917e9}
    assert dividers.tops_checked(tops) == tops


@pytest.mark.parametrize("tops", [
    {"lo": 5.37e9},
    {"lo": 5.37e9, "hi": 8.917e9, "mid": 6e9},
    {"lo": 5.37, "hi": 8.917},
    {"lo": 5.37e9, "hi": float("nan")},
    {"lo": 5.37e9, "hi": -8.9e9},
    {"lo": "5.37e9", "hi": 8.917e9},
    None,
])
def test_missing_or_garbled_tops_fail(tops, tmp_path):
    with pytest.raises(dividers.MeasurementError):
        dividers.figures(tmp_path, tops_hz=tops)


# highest input of divider A

def divides_below(limit_hz):
    return lambda folder, mode, input_hz: {"checks": {"a": input_hz <= limit_hz}}


def test_highest_input_is_found_within_a_step(monkeypatch, tmp_path):
    monkeypatch.setattr(dividers, "run_chain", divides_below(8.91e9))
    highest = dividers.highest_input(tmp_path, "hi", 7.68e9, 9.6e9, step_hz=50e6)
    assert 8.86e9 < highest <= 8.91e9


def test_highest_input_at_the_upper_bound(monkeypatch, tmp_path):
    monkeypatch.setattr(dividers, "run_chain", divides_below(10e9))
    assert dividers.highest_input(tmp_path, "hi", 7.68e9, 9.6e9) == 9.6e9


def test_highest_input_fails_when_the_lower_bound_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(dividers, "run_chain", divides_below(7e9))
    with pytest.raises(dividers.MeasurementError):
        dividers.highest_input(tmp_path, "hi", 7.68e9, 9.6e9)
