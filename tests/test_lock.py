import numpy
import pytest

from sim import lock

PERIOD = 1 / 240e6
VDD = 1.2


def square(time, period, delay, rise=30e-12):
    """Logic clock with linear edges, rising at delay + k period."""
    phase = numpy.mod(time - delay + rise / 2, period)
    high = numpy.clip(phase / rise, 0, 1)
    fall = numpy.clip((phase - period / 2) / rise, 0, 1)
    return VDD * (high - fall)


def clock_pair(cycles=40, lag=80e-12, step=1e-12):
    time = numpy.arange(0, cycles * PERIOD, step)
    return time, square(time, PERIOD, 1e-9), square(time, PERIOD, 1e-9 + lag)


def test_crossings_interpolate():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    signal = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert lock.crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert lock.crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75])


def test_phase_error_sign_and_size():
    time, ref, fb = clock_pair(lag=80e-12)
    table = lock.cycle_table(lock.logic_edges(time, ref, VDD), lock.logic_edges(time, fb, VDD),
                             time[0], time[-1])
    assert numpy.all(table["fb_per_ref"] == 1)
    assert table["phase_error"] == pytest.approx(80e-12, abs=0.5e-12)
    assert lock.slips(table) == 0

    # leading feedback gives a negative error
    table = lock.cycle_table(lock.logic_edges(time, fb, VDD), lock.logic_edges(time, ref, VDD),
                             time[0], time[-1])
    assert table["phase_error"] == pytest.approx(-80e-12, abs=0.5e-12)


def test_falling_edges_are_not_used():
    time, ref, _ = clock_pair()
    edges = lock.logic_edges(time, ref, VDD)
    assert numpy.diff(edges) == pytest.approx(PERIOD, rel=1e-3)
    assert edges[0] == pytest.approx(1e-9, abs=1e-12)


def test_missing_and_extra_feedback_edges_are_slips():
    ref = numpy.arange(40) * PERIOD + 1e-9
    fb = numpy.delete(ref + 50e-12, 10)
    table = lock.cycle_table(ref, fb, -PERIOD, ref[-1] + PERIOD)
    assert lock.slips(table) == 1
    assert table["fb_per_ref"][10] == 0
    assert numpy.isnan(table["phase_error"][10])
    assert table["ref_minus_fb"][-1] == 1

    fb = numpy.sort(numpy.append(ref + 50e-12, ref[20] + 1e-9))
    table = lock.cycle_table(ref, fb, -PERIOD, ref[-1] + PERIOD)
    assert lock.slips(table) == 1
    assert table["fb_per_ref"].max() == 2
    assert table["ref_minus_fb"][-1] == -1


def test_large_error_is_followed_and_a_whole_period_slips():
    ref = numpy.arange(60) * PERIOD + 1e-9

    # out to -0.8 period and back: past the half-period window, but no slip
    excursion = -0.8 * PERIOD * numpy.sin(numpy.pi * numpy.arange(60) / 59)
    table = lock.cycle_table(ref, ref + excursion, -PERIOD, ref[-1] + PERIOD)
    assert lock.slips(table) == 0
    assert numpy.nanmin(table["phase_error"]) == pytest.approx(-0.8 * PERIOD, rel=1e-2)

    # a feedback clock 2 % slow walks past a whole period and slips once
    fb = 1e-9 + numpy.arange(60) * PERIOD * 1.02
    table = lock.cycle_table(ref, fb, -PERIOD, ref[-1] + 2 * PERIOD)
    assert lock.slips(table) == 1
    assert table["fb_per_ref"][50] == 0
    assert table["ref_minus_fb"][-1] == 1


def test_oscillator_cycles_per_feedback_cycle():
    time = numpy.arange(0, 20 * PERIOD, 2e-12)
    frequency = 20 * 240e6
    positive = 0.3 * numpy.sin(2 * numpy.pi * frequency * time)
    edges = lock.oscillator_edges(time, 0.6 + positive, 0.6 - positive)
    marks = numpy.arange(1, 15) * PERIOD + 0.37e-9
    counts = lock.cycles_between(edges, marks)
    assert numpy.all(counts == 20)

    # an oscillator at twice the rate reads 40
    positive = 0.3 * numpy.sin(4 * numpy.pi * frequency * time)
    edges = lock.oscillator_edges(time, 0.6 + positive, 0.6 - positive)
    assert numpy.all(lock.cycles_between(edges, marks) == 40)


def test_feedback_edges_on_an_oscillator_edge_count_steadily():
    # feedback edges drifting from 1.5 ps after to 0.5 ps before an oscillator edge, as in a
    # ten-cycle run at tt, must not read 33 and then 31
    period = 1 / 7.68e9
    edges = numpy.arange(400) * period
    marks = 20 * period + numpy.arange(11) * 32 * period + numpy.linspace(1.5e-12, -0.5e-12, 11)
    assert numpy.all(lock.cycles_between(edges, marks) == 32)

    # a real extra or missing oscillator cycle still shows, in either order
    for first, second in ((33, 31), (31, 33)):
        spacing = numpy.full(10, 32)
        spacing[3], spacing[6] = first, second
        marks = 20 * period + numpy.concatenate([[0], numpy.cumsum(spacing)]) * period + 1e-12
        counts = lock.cycles_between(edges, marks)
        assert counts[3] == first and counts[6] == second and numpy.all(numpy.delete(counts, [3, 6]) == 32)


def test_filter_charge_known_answer():
    time = numpy.linspace(0, 10e-9, 1001)
    vint = 0.6 + 1e-3 * time / 10e-9
    vtune = 0.6 + numpy.where(time > 5e-9, 2e-3, 0.0)
    charge = lock.filter_charge(time, vtune, vint, 40e-12, 2.5e-12, [[0, 4e-9], [4e-9, 8e-9]])
    assert charge == pytest.approx([40e-12 * 0.4e-3, 40e-12 * 0.4e-3 + 2.5e-12 * 2e-3])


def test_current_charge_and_power():
    time = numpy.linspace(0, 10e-9, 1001)
    current = numpy.where(time < 5e-9, 1e-3, 3e-3)
    assert lock.current_charge(time, current, [[0, 4e-9], [6e-9, 8e-9]]) == pytest.approx(
        [4e-12, 6e-12], rel=1e-3)
    assert lock.average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(2.4e-3, rel=1e-3)
    assert lock.average_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-6)
    with pytest.raises(lock.MeasurementError):
        lock.average_power(time, -current, 1.2, 0, 10e-9)


def test_settled_verdict():
    ref = numpy.arange(200) * PERIOD + 1e-9
    decay = 100e-12 * numpy.exp(-numpy.arange(200) / 20)
    table = lock.cycle_table(ref, ref + 10e-12 + decay, -PERIOD, ref[-1] + PERIOD)
    verdict = lock.settled(table)
    assert verdict["locked"]
    assert verdict["final_phase_error"] == pytest.approx(10e-12, abs=0.1e-12)

    # cycle-to-cycle scatter about a steady mean still counts as settled
    scatter = numpy.random.default_rng(1).normal(0, 5e-12, 200)
    verdict = lock.settled(lock.cycle_table(ref, ref + 20e-12 + scatter, -PERIOD, ref[-1] + PERIOD))
    assert verdict["locked"] and verdict["rms"] > 3e-12

    # still decaying at the end: 100 ps with a 100-cycle time constant
    slow = 100e-12 * numpy.exp(-numpy.arange(200) / 100)
    verdict = lock.settled(lock.cycle_table(ref, ref + slow, -PERIOD, ref[-1] + PERIOD))
    assert not verdict["locked"] and verdict["drift"] > 5e-12

    # slow ringing, 20 ps over 120 cycles
    ringing = 20e-12 * numpy.sin(2 * numpy.pi * numpy.arange(200) / 120)
    verdict = lock.settled(lock.cycle_table(ref, ref + ringing, -PERIOD, ref[-1] + PERIOD))
    assert not verdict["locked"]

    # a slip early in the run fails even if the end is quiet
    fb = numpy.delete(ref + 10e-12, 5)
    verdict = lock.settled(lock.cycle_table(ref, fb, -PERIOD, ref[-1] + PERIOD))
    assert verdict["slips"] == 1 and not verdict["locked"]


def test_settled_from_a_given_time():
    ref = numpy.arange(200) * PERIOD + 1e-9
    slow = 100e-12 * numpy.exp(-numpy.arange(200) / 20)
    table = lock.cycle_table(ref, ref - 10e-12 + slow, -PERIOD, ref[-1] + PERIOD)

    # from cycle 100 the decay is below 1 ps, over the last 160 cycles it is not
    verdict = lock.settled(table, since=ref[100] - PERIOD / 2)
    assert verdict["locked"] and verdict["drift"] < 1e-12
    assert verdict["final_phase_error"] == pytest.approx(-10e-12, abs=0.5e-12)
    verdict = lock.settled(table, since=ref[40] - PERIOD / 2)
    assert not verdict["locked"] and verdict["drift"] > 5e-12

    # too few cycles after the given time
    with pytest.raises(lock.MeasurementError, match="cycles in the settled part"):
        lock.settled(table, since=ref[180])


def shrinking_table(step=300e-12, factor=0.9, cycles=12):
    ref = numpy.arange(cycles) * PERIOD + 1e-9
    fb = ref + step * factor ** numpy.arange(cycles)
    return lock.cycle_table(ref, fb, -PERIOD, ref[-1] + PERIOD)


PREDICTED = 200e-12


def test_step_verdict_charge_sign():
    table = shrinking_table()
    counts = numpy.full(10, 32)
    size = table["phase_error"].size
    good = lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32, predicted=PREDICTED)
    assert good["locked"] and good["charge_sign"] == 1

    # charge that grows the step
    bad = lock.step_verdict(table, counts, numpy.full(size, -8e-15), 32, predicted=PREDICTED)
    assert not bad["locked"] and bad["charge_sign"] == -1

    # the same charge is right for a negative gain
    assert lock.step_verdict(table, counts, numpy.full(size, -8e-15), 32, gain_sign=-1,
                             predicted=PREDICTED)["locked"]

    # measured from a static error of 400 ps, the same edges are a lead
    shifted = lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32, lock_error=400e-12,
                                predicted=PREDICTED)
    assert not shifted["locked"]

    # one wrong cycle, first or last
    for index in (0, size - 1):
        charge = numpy.full(size, 8e-15)
        charge[index] = -1e-15
        verdict = lock.step_verdict(table, counts, charge, 32, predicted=PREDICTED)
        assert not verdict["locked"] and verdict["charge_right_cycles"] == size - 1

    # wrong division ratio
    assert not lock.step_verdict(table, numpy.full(10, 20), numpy.full(size, 8e-15), 32,
                                 predicted=PREDICTED)["locked"]
    counts = numpy.full(10, 32)
    counts[3] = 33
    verdict = lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32, predicted=PREDICTED)
    assert not verdict["locked"] and verdict["osc_per_fb_max"] == 33

    # a short and a long cycle, in both orders
    for first, last in ((31, 33), (33, 31)):
        counts = numpy.full(10, 32)
        counts[0], counts[-1] = first, last
        verdict = lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32, predicted=PREDICTED)
        assert not verdict["locked"]
        assert (verdict["osc_per_fb_min"], verdict["osc_per_fb_max"]) == (31, 33)


def test_step_that_does_not_shrink_fails():
    counts = numpy.full(10, 32)

    # the right charge every cycle, but the step stays where it was
    table = shrinking_table(factor=1.0)
    size = table["phase_error"].size
    verdict = lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32, predicted=PREDICTED)
    assert verdict["correction"] == pytest.approx(0, abs=1e-15)
    assert not verdict["shrinks"] and not verdict["locked"]

    # 300 ps shrinking by 0.9 a cycle corrects 300 (1 - 0.9^11) = 205.2 ps in 11 cycles
    table = shrinking_table()
    verdict = lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32, predicted=PREDICTED)
    assert verdict["correction"] == pytest.approx(300e-12 * (1 - 0.9 ** 11), rel=1e-6)

    # half of the prediction is the bar, whichever side of it
    assert lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32,
                             predicted=2 * verdict["correction"] * 0.99)["locked"]
    assert not lock.step_verdict(table, counts, numpy.full(size, 8e-15), 32,
                                 predicted=2 * verdict["correction"] * 1.01)["locked"]


def test_correction_takes_out_the_free_running_drift():
    # an oscillator 10 ps a cycle fast shrinks the error by itself; that is not the loop's doing
    ref = numpy.arange(12) * PERIOD + 1e-9
    fb = ref + 300e-12 - 10e-12 * numpy.arange(12)
    table = lock.cycle_table(ref, fb, -PERIOD, ref[-1] + PERIOD)
    assert lock.step_correction(table["phase_error"], drift=-10e-12) == pytest.approx(0, abs=1e-15)
    assert lock.step_correction(table["phase_error"]) == pytest.approx(110e-12, rel=1e-6)

    # a negative step corrected upward counts as positive
    assert lock.step_correction([-300e-12, -250e-12]) == pytest.approx(50e-12)
    assert lock.step_correction([-300e-12, -350e-12]) == pytest.approx(-50e-12)


def test_correction_takes_a_drift_that_moves():
    # an oscillator speeding up, 2, 4, ... 22 ps a cycle fast, corrects nothing by itself
    ref = numpy.arange(12) * PERIOD + 1e-9
    drift = -2e-12 * numpy.arange(1, 12)
    fb = ref + 300e-12 + numpy.concatenate([[0], numpy.cumsum(drift)])
    error = lock.cycle_table(ref, fb, -PERIOD, ref[-1] + PERIOD)["phase_error"]
    assert lock.step_correction(error, drift=drift) == pytest.approx(0, abs=1e-15)
    assert lock.step_correction(error, drift=drift.mean()) == pytest.approx(0, abs=1e-15)
    assert lock.step_correction(error, drift=drift[0]) == pytest.approx(110e-12, rel=1e-6)
    with pytest.raises(lock.MeasurementError):
        lock.step_correction(error, drift=drift[:-1])
    with pytest.raises(lock.MeasurementError):
        lock.step_correction(error, drift=numpy.append(drift[:-1], numpy.nan))


def settling_train(count=400, period=1 / 7.68e9, amplitude=-30e-12, tau=25e-9, start=5e-9):
    index = numpy.arange(count)
    edges = start + index * period
    for _ in range(20):
        edges = start + index * period + amplitude * numpy.exp(-edges / tau)
    return index, edges


def test_settling_fit_gives_the_settled_period():
    # the period settles from 0.1 % long towards 130.2 ps with a 25 ns time constant
    period = 1 / 7.68e9
    index, edges = settling_train(period=period)
    inside = edges < 30e-9
    fitted = lock.settling_fit(edges[inside], index[inside])
    assert fitted["period"] == pytest.approx(period, rel=1e-7)
    assert fitted["tau"] == pytest.approx(25e-9, rel=1e-3)
    assert fitted["rms"] < 1e-15

    # extrapolated well past the fit, and not fooled by a gap in the train
    assert lock.settling_edges(fitted, index) == pytest.approx(edges, abs=5e-15)
    kept = inside & (index % 7 != 3)
    assert lock.settling_fit(edges[kept], index[kept])["period"] == pytest.approx(period, rel=1e-7)

    # the last fitted period alone, which a constant drift would take, is 0.036 % long
    assert numpy.diff(edges[inside])[-1] / period - 1 == pytest.approx(3.6e-4, rel=0.02)

    # a train that does not settle gives its own period back
    steady = 2e-9 + numpy.arange(50) * period
    assert lock.settling_fit(steady)["period"] == pytest.approx(period, rel=1e-9)


def test_settling_fit_refuses_garbled_trains():
    index, edges = settling_train(count=40)
    with pytest.raises(lock.MeasurementError):
        lock.settling_fit(edges[:5])
    with pytest.raises(lock.MeasurementError):
        lock.settling_fit(edges, index[:-1])
    with pytest.raises(lock.MeasurementError):
        lock.settling_fit(edges[::-1])
    with pytest.raises(lock.MeasurementError):
        lock.settling_fit(numpy.where(index == 7, numpy.nan, edges))
    with pytest.raises(lock.MeasurementError):
        lock.settling_fit(edges, numpy.zeros(edges.size))
    with pytest.raises(lock.MeasurementError):
        lock.settling_edges(lock.settling_fit(edges), [numpy.nan])


def test_step_verdict_needs_a_prediction():
    table = shrinking_table()
    size = table["phase_error"].size
    for predicted in (None, 0.0, -1e-12, float("nan")):
        with pytest.raises(lock.MeasurementError):
            lock.step_verdict(table, numpy.full(10, 32), numpy.full(size, 8e-15), 32,
                              predicted=predicted)
    with pytest.raises(lock.MeasurementError):
        lock.step_correction([300e-12])
    with pytest.raises(lock.MeasurementError):
        lock.step_correction([float("nan"), 1e-12])


def test_garbled_inputs_raise():
    time, ref, fb = clock_pair(cycles=5)
    with pytest.raises(lock.MeasurementError):
        lock.logic_edges(time, ref[:-1], VDD)
    broken = ref.copy()
    broken[100] = numpy.nan
    with pytest.raises(lock.MeasurementError):
        lock.logic_edges(time, broken, VDD)
    with pytest.raises(lock.MeasurementError):
        lock.logic_edges(time, 0.3 * ref, VDD)
    with pytest.raises(lock.MeasurementError):
        lock.logic_edges(time[::-1], ref, VDD)
    with pytest.raises(lock.MeasurementError):
        lock.cycle_table([1e-9], [1e-9], 0, 1e-6)
    with pytest.raises(lock.MeasurementError):
        lock.oscillator_edges(time, numpy.full(time.size, 0.6), numpy.full(time.size, 0.6))
    with pytest.raises(lock.MeasurementError):
        lock.cycles_between([], [0, 1e-9])
    with pytest.raises(lock.MeasurementError):
        lock.filter_charge(time, ref, ref, 40e-12, 2.5e-12, [[0, 1e-6]])
    ref_edges = numpy.arange(12) * PERIOD
    table = lock.cycle_table(ref_edges, ref_edges + 5e-12, -PERIOD, 12 * PERIOD)
    with pytest.raises(lock.MeasurementError):
        lock.step_verdict(table, numpy.full(10, 32), numpy.ones(3), 32, predicted=PREDICTED)


def test_free_running_feedback_from_the_oscillator_edges():
    from sim import loop

    # an oscillator 0.03 % fast once settled, 0.1 % slow at first, settling with 20 ns
    settled, deficit, tau = 7.68e9 * 1.0003, 1e-3, 20e-9
    time = numpy.arange(0, 85e-9, 2e-12)
    phase = settled * (time + deficit * tau * (numpy.exp(-time / tau) - 1))
    swing = 0.3 * numpy.sin(2 * numpy.pi * phase)
    feedback = numpy.interp(32 * numpy.arange(1, 81) + 0.25, phase, time)
    ref = 36e-9 + numpy.arange(12) * PERIOD
    table = lock.cycle_table(ref, feedback, 35e-9, ref[-1] + PERIOD / 2)

    # free running, the drift is the whole change of the error, a little under 1 ps a cycle
    drift, fitted = loop.free_running(time, 0.6 + swing, 0.6 - swing, table, 35e-9, 32)
    error = table["phase_error"]
    assert numpy.sum(drift) == pytest.approx(error[-1] - error[0], abs=0.1e-12)
    assert lock.step_correction(error, drift=drift) == pytest.approx(0, abs=0.1e-12)
    assert numpy.mean(drift) == pytest.approx(-0.3e-3 * PERIOD, rel=0.3)
    assert fitted["tau"] == pytest.approx(tau, rel=0.05)

    # a wrong division ratio shows as a drift of whole oscillator periods
    drift, _ = loop.free_running(time, 0.6 + swing, 0.6 - swing, table, 35e-9, 31)
    assert numpy.mean(drift) == pytest.approx(-1 / 7.68e9, rel=0.01)


def uneven_run(wave, length=0.5e-6, seed=4):
    """A waveform on a grid of random steps from 5 to 40 ps, and one window a reference cycle."""
    steps = numpy.random.default_rng(seed).uniform(5e-12, 40e-12, int(length / 5e-12))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time <= length]
    starts = 2e-9 + numpy.arange(106) * PERIOD
    bounds = numpy.column_stack([starts, starts + PERIOD])
    return time, wave(time), bounds


def tone_of(wave):
    time, signal, bounds = uneven_run(wave)
    return lock.largest_tone(bounds.mean(axis=1), lock.cycle_means(time, signal, bounds))


def sine(amplitude, frequency, phase=0.4):
    return lambda time: amplitude * numpy.sin(2 * numpy.pi * frequency * time + phase)


def test_cycle_means_on_an_uneven_grid():
    time, signal, bounds = uneven_run(lambda time: 0.6 + 0.1 * time / 1e-6)
    means = lock.cycle_means(time, signal, bounds)
    assert means == pytest.approx(0.6 + 0.1 * bounds.mean(axis=1) / 1e-6, abs=1e-9)


def test_tone_of_a_sine_on_an_uneven_grid():
    # a cycle mean takes sinc(f / fref) off the tone, 1.8 % at 31.7 MHz
    frequency = 31.7e6
    found = tone_of(lambda time: 0.6 + sine(2e-3, frequency)(time))
    expected = 2e-3 * numpy.sinc(frequency * PERIOD)
    assert found["frequency"] == pytest.approx(frequency, rel=2e-3)
    assert found["amplitude"] == pytest.approx(expected, rel=0.01)

    # 400 MHz/V: 400e6 * 1.964e-3 / (2 * 31.7e6) gives a sideband of 0.0124, or -38.23 dBc
    dbc = lock.fm_sideband_dbc(-400e6, found["amplitude"], found["frequency"])
    assert dbc == pytest.approx(-38.23, abs=0.1)
    assert lock.fm_sideband_dbc(400e6, 1e-4, 30e6) == pytest.approx(-63.52, abs=0.01)


def test_tone_beside_a_ramp():
    # a 60 mV ramp over the window, 30 times the tone
    frequency = 18.4e6
    found = tone_of(lambda time: 0.5 + 0.12 * time / 1e-6 + sine(2e-3, frequency)(time))
    assert found["frequency"] == pytest.approx(frequency, rel=2e-3)
    assert found["amplitude"] == pytest.approx(2e-3 * numpy.sinc(frequency * PERIOD), rel=0.02)


@pytest.mark.parametrize("low, high", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_larger_of_two_tones_is_taken(low, high):
    found = tone_of(lambda time: 0.6 + sine(low, 20.3e6)(time) + sine(high, 47.1e6, 1.1)(time))
    frequency = 20.3e6 if low > high else 47.1e6
    assert found["frequency"] == pytest.approx(frequency, rel=3e-3)
    assert found["amplitude"] == pytest.approx(2e-3 * numpy.sinc(frequency * PERIOD), rel=0.02)


def test_settling_below_three_bins_is_no_tone():
    # Taken from bin 1, the settling's residual would read 2.4 mV near 0.9 MHz.
    found = tone_of(lambda time: 0.6 + 40e-3 * numpy.exp(-time / 300e-9) + sine(1e-3, 25e6)(time))
    assert found["frequency"] == pytest.approx(25e6, rel=2e-3)
    assert found["amplitude"] == pytest.approx(1e-3 * numpy.sinc(25e6 * PERIOD), rel=0.02)


def test_tone_refuses_short_or_garbled_input():
    edges = numpy.arange(40) * PERIOD
    values = 1e-3 * numpy.sin(2 * numpy.pi * 30e6 * edges)
    with pytest.raises(lock.MeasurementError):
        lock.largest_tone([], [])
    with pytest.raises(lock.MeasurementError):
        lock.largest_tone(edges[:10], values[:10])
    with pytest.raises(lock.MeasurementError):
        lock.largest_tone(edges, values[:-1])
    broken = values.copy()
    broken[7] = numpy.nan
    with pytest.raises(lock.MeasurementError):
        lock.largest_tone(edges, broken)
    with pytest.raises(lock.MeasurementError):
        lock.largest_tone(numpy.delete(edges, 12), numpy.delete(values, 12))
    time, signal, bounds = uneven_run(lambda time: 0.6 + 0 * time)
    with pytest.raises(lock.MeasurementError):
        lock.cycle_means(time, signal, bounds + 1e-6)
    with pytest.raises(lock.MeasurementError):
        lock.cycle_means(time, signal, bounds[:, ::-1])
    with pytest.raises(lock.MeasurementError):
        lock.cycle_means(time, signal, bounds[:0])
    with pytest.raises(lock.MeasurementError):
        lock.fm_sideband_dbc(400e6, 1e-3, 0.0)
    with pytest.raises(lock.MeasurementError):
        lock.fm_sideband_dbc(400e6, float("nan"), 30e6)


def test_settling_run_reads_the_tone_of_its_judged_window():
    from sim import loop

    # 0.6 us run, tone on vtune only in the judged window, oscillator of 400 MHz/V
    model = {"f0": 7.64e9, "v0": 0.6, "k1": 400e6, "k2": 0.0, "k3": 0.0}
    time, _, _ = uneven_run(lambda time: time, length=0.6e-6)
    ref = 1e-9 + numpy.arange(143) * PERIOD
    table = lock.cycle_table(ref, ref + 5e-12, 0, time[-1])
    judged = time[-1] - loop.SETTLE_WINDOW
    vtune = 0.7 + 3e-3 * numpy.sin(2 * numpy.pi * 27e6 * time) * (time >= judged)
    found = loop.settle_tone(table, time, vtune, model)
    amplitude = 3e-3 * numpy.sinc(27e6 * PERIOD)
    assert found["settle_tone_mhz"] == pytest.approx(27, rel=2e-3)
    assert found["settle_tone_mv"] == pytest.approx(amplitude * 1e3, rel=0.02)
    assert found["settle_tone_dbc"] == pytest.approx(20 * numpy.log10(400e6 * amplitude / 54e6), abs=0.2)

    # a run shorter than the window leaves too few cycles
    with pytest.raises(loop.LockError, match="tone"):
        loop.settle_tone(lock.cycle_table(ref[:12], ref[:12] + 5e-12, 0, ref[11] + PERIOD), time, vtune, model)


def test_settling_step_by_corner():
    from sim import loop

    assert set(loop.SETTLE_STEPS) == {"tt", "slow", "fast"}
    for name, setting in loop.SETTLE_STEPS.items():
        assert loop.settle_step(name) == setting
    finest = min(loop.SETTLE_STEPS.values(), key=lambda setting: (setting[1], setting[0]))
    assert loop.settle_step("fast_hot") == finest
    with pytest.raises(loop.LockError):
        loop.settle_step("nominal")


def test_flank_of_a_tone_below_three_bins_is_no_tone():
    # Bin 3 holds half of the 10 mV tone at bin 2, more than the 1 mV tone at 25 MHz.
    window = 106 * PERIOD
    found = tone_of(lambda time: 0.6 + sine(10e-3, 2 / window)(time - 2e-9) + sine(1e-3, 25e6)(time))
    assert found["frequency"] == pytest.approx(25e6, rel=5e-3)
    assert found["amplitude"] == pytest.approx(1e-3 * numpy.sinc(25e6 * PERIOD), rel=0.05)
