import numpy
import pytest

from sim import loop

PERIOD = 1 / 240e6
VDD = 1.2
START = 1e-9 + 3.5 * PERIOD
BAND = 11


def ramp(time, at, rise=20e-12):
    return numpy.clip((time - at) / rise, 0, 1)


def square(time, delay, rise=30e-12):
    phase = numpy.mod(time - delay + rise / 2, PERIOD)
    return VDD * (numpy.clip(phase / rise, 0, 1) - numpy.clip((phase - PERIOD / 2) / rise, 0, 1))


def band_bits(time, changes):
    """Band code lines, MSB first, from the run's band and (time, code) changes."""
    code = numpy.full(time.shape, BAND)
    for at, value in changes:
        code = numpy.where(time >= at, value, code)
    return [VDD * ((code >> bit) & 1).astype(float) for bit in range(4, -1, -1)]


def write_run(folder, locked, changes=(), drop=0, cycles=40, step=10e-12, wide=lambda time: 0 * time):
    """settle.dat as the settling deck writes it, with the feedback 40 ps late."""
    time = numpy.arange(0, cycles * PERIOD, step)
    zero = numpy.zeros_like(time)
    columns = [square(time, 1e-9), square(time, 1e-9 + 40e-12), zero + 0.6, zero + 0.6, zero + 5e-3,
               zero, zero, locked(time), *band_bits(time, changes), wide(time)]
    columns = columns[:len(columns) - drop]
    data = numpy.column_stack([value for column in columns for value in (time, column)])
    folder.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(folder / "settle.dat", data, fmt="%.9e")
    return folder


def test_lock_time_and_steady_band(tmp_path):
    folder = write_run(tmp_path, lambda time: VDD * ramp(time, 100e-9))
    table, _, _, logic = loop.settle_table(folder, VDD, START)
    assert table["phase_error"] == pytest.approx(40e-12, abs=1e-12)
    assert logic["locked"] == 1
    assert logic["lock_time"] == pytest.approx(100.01e-9, abs=2e-12)
    assert logic["band_steps"] == 0
    assert logic["band"] == BAND


def test_lock_lost_before_the_end(tmp_path):
    folder = write_run(tmp_path, lambda time: VDD * (ramp(time, 60e-9) - ramp(time, 130e-9)))
    _, _, _, logic = loop.settle_table(folder, VDD, START)
    assert logic["locked"] == 0
    assert logic["lock_time"] == pytest.approx(60.01e-9, abs=2e-12)


def test_never_locked(tmp_path):
    folder = write_run(tmp_path, lambda time: 0 * time)
    _, _, _, logic = loop.settle_table(folder, VDD, START)
    assert logic["locked"] == 0
    assert numpy.isnan(logic["lock_time"])


def test_band_steps_are_counted_once_each(tmp_path):
    # changes on reference edges, where the logic's clock moves them
    first, second = 1e-9 + 20 * PERIOD, 1e-9 + 30 * PERIOD
    folder = write_run(tmp_path, lambda time: 0 * time, changes=[(first, BAND - 1), (second, BAND)])
    _, _, _, logic = loop.settle_table(folder, VDD, START)
    assert logic["band_steps"] == 2
    assert logic["band"] == BAND


def test_missing_column_fails(tmp_path):
    folder = write_run(tmp_path, lambda time: VDD * ramp(time, 100e-9), drop=1)
    with pytest.raises(loop.LockError, match="13 signals"):
        loop.settle_table(folder, VDD, START)


def test_output_between_rails_fails(tmp_path):
    folder = write_run(tmp_path, lambda time: 0 * time + VDD / 2)
    with pytest.raises(loop.LockError, match="between the rails"):
        loop.settle_table(folder, VDD, START)


def test_wide_late_in_the_run_is_seen(tmp_path):
    folder = write_run(tmp_path, lambda time: VDD * ramp(time, 100e-9),
                       wide=lambda time: VDD * (ramp(time, 38 * PERIOD) - ramp(time, 38.3 * PERIOD)))
    _, _, _, logic = loop.settle_table(folder, VDD, START)
    assert logic["wide_at_end"] == 1
    early = write_run(tmp_path / "early", lambda time: VDD * ramp(time, 100e-9),
                      wide=lambda time: VDD * (ramp(time, 5 * PERIOD) - ramp(time, 5.3 * PERIOD)))
    assert loop.settle_table(early, VDD, START)[3]["wide_at_end"] == 0


def test_lock_must_hold_over_the_judged_window(tmp_path):
    # locked rises at 100 ns of a 166 ns run
    folder = write_run(tmp_path, lambda time: VDD * ramp(time, 100e-9))
    _, run_time, _, logic = loop.settle_table(folder, VDD, START, window=50e-9)
    assert logic["locked"] == 1
    _, _, _, logic = loop.settle_table(folder, VDD, START, window=run_time[-1] - 80e-9)
    assert logic["locked"] == 0
    assert logic["lock_time"] == pytest.approx(100.01e-9, abs=2e-12)


def test_lock_dropped_inside_the_window_fails(tmp_path):
    folder = write_run(tmp_path, lambda time: VDD * (1 - ramp(time, 140e-9) + ramp(time, 150e-9)))
    _, _, _, logic = loop.settle_table(folder, VDD, START, window=50e-9)
    assert logic["locked"] == 0


def test_never_locked_in_the_window(tmp_path):
    folder = write_run(tmp_path, lambda time: 0 * time)
    _, _, _, logic = loop.settle_table(folder, VDD, START, window=50e-9)
    assert logic["locked"] == 0
    assert numpy.isnan(logic["lock_time"])


def test_window_longer_than_the_run_fails(tmp_path):
    folder = write_run(tmp_path, lambda time: VDD * ramp(time, 100e-9))
    with pytest.raises(loop.LockError, match="does not fit"):
        loop.settle_table(folder, VDD, START, window=1e-6)


# high-mode oscillator model that meets 7.68 GHz at 0.7 V
MODEL = {"f0": 7.64e9, "v0": 0.6, "k1": 400e6, "k2": 0.0, "k3": 0.0, "band": 16, "tail": 15}


def test_run_starts_at_the_lock_voltage():
    params, vlock = loop.settle_params("hi", MODEL, 23, 0.1, loop.SETTLE_TIME)
    assert vlock == pytest.approx(0.7, abs=1e-4)
    assert params["vstart"] == vlock
    assert params["window"] == loop.SETTLE_WINDOW and params["tstop"] == loop.SETTLE_TIME


def test_fractional_trtol_above_one_fails():
    with pytest.raises(loop.LockError, match="whole number"):
        loop.settle_params("hi", MODEL, 23, 0.1, loop.SETTLE_TIME, trtol=1.75)
    assert loop.settle_params("hi", MODEL, 23, 0.1, loop.SETTLE_TIME, trtol=0.25)[0]["trtol"] == 0.25
