import math

import numpy
import pytest

from sim import pump, spice

PERIOD = 1 / pump.REFERENCE_HZ


def ripple_record(amplitude, drift=0.0, harmonic=0.0, stop=30e-9):
    time = numpy.linspace(0, stop, 6001)
    tone = amplitude * numpy.sin(2 * math.pi * pump.REFERENCE_HZ * time + 0.7)
    second = harmonic * numpy.cos(4 * math.pi * pump.REFERENCE_HZ * time)
    return time, 0.6 + drift * time + tone + second


def test_tone_amplitude_known_sine():
    time, signal = ripple_record(1e-3, drift=5e4, harmonic=3e-3)
    assert pump.tone_amplitude(time, signal, pump.REFERENCE_HZ, 9e-9, 4) == pytest.approx(1e-3, rel=0.02)


def test_tone_amplitude_scales():
    time, signal = ripple_record(2e-3)
    assert pump.tone_amplitude(time, signal, pump.REFERENCE_HZ, 9e-9, 4) == pytest.approx(2e-3, rel=0.02)


def test_tone_amplitude_short_record_raises():
    time, signal = ripple_record(1e-3, stop=20e-9)
    with pytest.raises(ValueError):
        pump.tone_amplitude(time, signal, pump.REFERENCE_HZ, 9e-9, 4)


def test_tone_amplitude_garbled_raises():
    time, signal = ripple_record(1e-3)
    signal[100] = numpy.nan
    with pytest.raises(ValueError):
        pump.tone_amplitude(time, signal, pump.REFERENCE_HZ, 9e-9, 4)


def test_spur_known_answer():
    # 1 mV at 250 MHz/V: 20 log10(0.25e6 / 480e6) = -65.67 dBc
    assert pump.spur_from_ripple(1e-3, 250e6) == pytest.approx(-65.666, abs=0.01)
    assert pump.spur_from_ripple(2e-3, 250e6) - pump.spur_from_ripple(1e-3, 250e6) == pytest.approx(6.02, abs=0.01)


def test_spur_rejects_zero():
    with pytest.raises(ValueError):
        pump.spur_from_ripple(0.0, 250e6)


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(202, 198) == pytest.approx(2.0)
    assert pump.mismatch_pct(198, 202) == pytest.approx(-2.0)


def test_worst_mismatch_both_orders():
    pairs = [(200, 199), (196, 204), (201, 200)]
    assert pump.worst_mismatch_pct(pairs) == pytest.approx(-4.0)
    assert pump.worst_mismatch_pct(list(reversed(pairs))) == pytest.approx(-4.0)
    assert pump.worst_mismatch_pct([(204, 196), (199, 200)]) == pytest.approx(4.0)


def test_mismatch_rejects_dead_pump():
    with pytest.raises(ValueError):
        pump.mismatch_pct(0, 200)
    with pytest.raises(ValueError):
        pump.worst_mismatch_pct([])


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.read_ripple(tmp_path / "spur.txt")


def test_garbled_waveform_raises(tmp_path):
    path = tmp_path / "spur.txt"
    path.write_text("0 0.6\n1e-9 0.6\n")
    with pytest.raises(ValueError):
        pump.read_ripple(path)
