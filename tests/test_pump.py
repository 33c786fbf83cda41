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


def held_record(width, share=1.0, cycles=4, period=1 / 240e6, icp=170e-6):
    """Up pulses width longer than down pulses of 480 ps, on the pump's reference edges, and the
    current that a pump delivering share of Icp puts into the filter."""
    time = numpy.arange(0.0, 1.5e-9 + (cycles + 1) * period, 1e-12)
    phase = numpy.mod(time - 1.5e-9, period)
    down = numpy.where(phase < 480e-12, 1.2, 0.0)
    up = numpy.where(phase < 480e-12 + width, 1.2, 0.0)
    current = share * icp * ((up > 0.6).astype(float) - (down > 0.6))
    return time, up, down, current


def test_cycle_charges_of_a_known_pump():
    time, up, down, current = held_record(800e-12)
    widths, charges = pump.cycle_charges(time, up, down, current, 1.2, 1.5e-9, 4)
    assert widths == pytest.approx(800e-12, abs=2e-12)
    assert charges == pytest.approx(170e-6 * 800e-12, rel=0.01)


def test_charge_ratio_catches_a_weak_pump_and_takes_out_the_offset():
    icp = 170e-6
    late = pump.cycle_charges(*held_record(800e-12, share=0.5), 1.2, 1.5e-9, 4)
    early = pump.cycle_charges(*held_record(-400e-12 + 480e-12, share=0.5), 1.2, 1.5e-9, 4)
    ratio = pump.charge_ratio((icp, *late), (icp, early[0], early[1] + 5e-15))
    assert ratio == pytest.approx(0.5 * (1 - 5e-15 / (0.5 * icp * 720e-12)), rel=0.02)
    with pytest.raises(ValueError):
        pump.charge_ratio((icp, *late), (icp, *late))


def test_cycle_charges_refuse_a_short_or_garbled_record():
    time, up, down, current = held_record(800e-12)
    with pytest.raises(ValueError):
        pump.cycle_charges(time, up, down, current, 1.2, 1.5e-9, 40)
    with pytest.raises(ValueError):
        pump.cycle_charges(time, up, down[:-1], current, 1.2, 1.5e-9, 4)
