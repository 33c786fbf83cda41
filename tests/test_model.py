import math
from pathlib import Path

import numpy
import pytest

from model import loop_equations as equations
from sim import model
from sim.modes import MODES

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "model_linear.params"


# oscillator curves

def additive_bands(full_codes=(12, 13, 14), coarse_codes=(0, 8, 16, 31)):
    """Bands whose 1/f^2 is linear in code plus a bowed function of vtune."""
    def inverse(code, tune):
        return 1 / 4.8e9 ** 2 * (1 + 0.013 * (code - 16)) - 2e-21 * (tune - 0.3) ** 2

    bands = {}
    for code, tunes in [(c, (0.3, 0.45, 0.6, 0.75, 0.9)) for c in full_codes] + \
                       [(c, (0.3, 0.6, 0.9)) for c in coarse_codes]:
        bands[str(code)] = {"vtune": list(tunes), "f_hz": [1 / math.sqrt(inverse(code, v)) for v in tunes]}
    return bands, inverse


def test_band_curves_reproduce_additive_bands():
    bands, inverse = additive_bands()
    curves = model.band_curves(bands)
    for code in (0, 3, 13, 20, 31):
        for tune in (0.3, 0.45, 0.6, 0.75, 0.9):
            assert model.curve_frequency(curves[code], tune) == pytest.approx(1 / math.sqrt(inverse(code, tune)), rel=1e-9)


def test_band_curves_order_of_codes():
    curves = model.band_curves(additive_bands()[0])
    centres = [model.curve_frequency(curves[code], 0.6) for code in range(32)]
    assert numpy.all(numpy.diff(centres) < 0)


def test_straight_band_slope():
    bands = {str(code): {"vtune": [0.3, 0.45, 0.6, 0.75, 0.9],
                         "f_hz": [4.8e9 - 3e7 * code + 2e8 * (v - 0.6) for v in (0.3, 0.45, 0.6, 0.75, 0.9)]}
             for code in (0, 31)}
    curves = model.band_curves(bands)
    assert model.curve_gain(curves[0], numpy.array([0.2, 0.5, 0.85, 1.0])) == pytest.approx(2e8, rel=1e-9)
    assert model.curve_frequency(curves[31], 0.6) == pytest.approx(4.8e9 - 3e7 * 31, rel=1e-12)


def test_band_curves_reject_short_bands():
    with pytest.raises(model.ModelError):
        model.band_curves({"0": {"vtune": [0.3, 0.9], "f_hz": [5e9, 5.1e9]},
                           "31": {"vtune": [0.3, 0.9], "f_hz": [4.3e9, 4.4e9]}})


# parameter file

def test_parameter_file_round_trip(tmp_path):
    values, curves = model.read_parameters(LINEAR)
    copy = model.write_parameters(tmp_path / "copy.params", values, curves, comment="copy")
    again, curves_again = model.read_parameters(copy)
    assert again == values
    assert numpy.array_equal(curves_again["hi"][7]["f"], curves["hi"][7]["f"])
    assert copy.read_text().count("osc_points") == 1
    assert model.run_model(copy, tmp_path / "run", "lo", 16, 28, 3, 0.6, 0.0)["phase_error_s"].size == 3


def test_parameter_file_garbled_or_short_fails(tmp_path):
    text = LINEAR.read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("filter_r_ohm 8300", "filter_r_ohm 8.3k"))
    with pytest.raises(model.ModelError):
        model.read_parameters(garbled)
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("hi_band_05_d")))
    with pytest.raises(model.ModelError):
        model.read_parameters(short)
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "none.params")


def test_pump_table_units_and_missing():
    figures = {f"pump_{side}_ua_{tune}mv": 196.0 for side in ("up", "dn") for tune in (350, 600, 850)}
    table = model.pump_table(figures)
    assert table["pump_up_a_1"] == pytest.approx(7e-6)
    assert table["pump_tune_v_2"] == pytest.approx(0.85)
    del figures["pump_dn_ua_600mv"]
    with pytest.raises(model.ModelError):
        model.pump_table(figures)


# calibration and loop figures

def test_calibration_arithmetic():
    values, curves = model.read_parameters(LINEAR)
    chosen = model.calibrate(values, curves, "lo")
    assert chosen["band"] == 16
    assert chosen["vtune_lock_v"] == pytest.approx(0.6, abs=1e-6)
    assert chosen["secant_hz_v"] == pytest.approx(200e6, rel=1e-9)
    # the logic's target at the planned gain, unit and resistor, over the counted gain at the
    # model's unit and resistance
    counted = 200e6 * 7e-6 * (8300 + 150)
    assert chosen["pump"] == round(28 * MODES["lo"].kvco_hz_v * 7.3e-6 * 8.3e3 / counted) == 22


def bowed(curvature):
    """One band whose gain runs from 200 MHz/V at 0.6 V by curvature Hz/V^2 either way."""
    grid = numpy.array([0.3, 0.45, 0.6, 0.75, 0.9])
    curve = {"v": grid, "f": 4.8e9 + 2e8 * (grid - 0.6) + curvature * (grid - 0.6) ** 2,
             "d": 2e8 + 2 * curvature * (grid - 0.6)}
    return {"lo": {16: curve}}


def test_worst_over_window_both_orders():
    values, _ = model.read_parameters(LINEAR)
    rising = model.worst_over_window(values, bowed(2e8), "lo", 16, 28)
    falling = model.worst_over_window(values, bowed(-2e8), "lo", 16, 28)

    def at(curves, tune):
        loop = model.loop_at(values, curves, "lo", 16, 28, tune)
        return equations.bandwidth_hz(loop), equations.phase_margin_deg(loop)

    assert rising[0] == pytest.approx(at(bowed(2e8), 0.35)[0], rel=0.02)
    assert rising[1] == pytest.approx(at(bowed(2e8), 0.85)[0], rel=0.02)
    assert falling[0] == pytest.approx(at(bowed(-2e8), 0.85)[0], rel=0.02)
    assert falling[1] == pytest.approx(at(bowed(-2e8), 0.35)[0], rel=0.02)
    assert rising[0] == pytest.approx(falling[0], rel=1e-3)


def test_step_agreement_known_answer():
    reference = numpy.array([300, 280, 250, 220]) * 1e-12
    assert model.step_agreement_pct(reference, reference) == 0
    shifted = reference + numpy.array([0, 0, 8e-12, 0])
    assert model.step_agreement_pct(shifted, reference) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.step_agreement_pct(reference[:3], reference)


# runs of the SystemVerilog model

def test_model_step_matches_equations(tmp_path):
    values, curves = model.read_parameters(LINEAR)
    loop = model.loop_at(values, curves, "hi", 16, 28, 0.6)
    run = model.run_model(LINEAR, tmp_path, "hi", 16, 28, 11, 0.6, 30e-12)
    predicted = equations.phase_errors(loop, 30e-12, 10)
    assert model.step_agreement_pct(run["phase_error_s"], predicted) < 2


def model_record(tmp_path, step=300e-12):
    run = model.run_model(LINEAR, tmp_path / "record", "lo", 16, 28, 11, 0.6, step)
    return {"ref_edge_s": list(run["fb_edge_s"] - run["phase_error_s"]),
            "phase_error_s": list(run["phase_error_s"]), "vtune_start_v": 0.6,
            "band": 16, "pump": 28, "mode": "lo"}


def test_deviation_known_answers(tmp_path):
    record = model_record(tmp_path)
    assert model.deviation(LINEAR, "lo", record, tmp_path / "same") < 0.5
    errors = numpy.array(record["phase_error_s"])
    correction = numpy.max(numpy.abs(errors - errors[0]))
    moved = dict(record, phase_error_s=list(errors + numpy.where(numpy.arange(errors.size) == 6, 0.2 * correction, 0)))
    assert model.deviation(LINEAR, "lo", moved, tmp_path / "moved") == pytest.approx(20, abs=0.6)


def test_deviation_static_offset(tmp_path):
    record = model_record(tmp_path)
    offset = dict(record, lock_error_s=15e-12, phase_error_s=list(numpy.array(record["phase_error_s"]) + 15e-12))
    assert model.deviation(LINEAR, "lo", offset, tmp_path / "offset") < 0.5


def test_deviation_bad_records_fail(tmp_path):
    record = model_record(tmp_path)
    for broken in ({key: value for key, value in record.items() if key != "band"},
                   dict(record, phase_error_s=record["phase_error_s"][:1]),
                   dict(record, phase_error_s=[math.nan] * 11)):
        with pytest.raises(model.ModelError):
            model.deviation(LINEAR, "lo", broken, tmp_path / "broken")
    with pytest.raises(model.ModelError):
        model.deviation(LINEAR, "hi", record, tmp_path / "other")


def test_model_run_bad_parameters_fail(tmp_path):
    broken = tmp_path / "broken.params"
    broken.write_text(LINEAR.read_text().replace("vmid_v 0.6\n", ""))
    with pytest.raises(model.ModelError):
        model.run_model(broken, tmp_path / "run", "lo", 16, 28, 3, 0.6, 0.0)


# settling

def test_settling_time_known_answer():
    edges = numpy.arange(10) * 1e-9
    errors = numpy.array([100, 60, -30, 8, 4, -6, 3, 1, 0, 0]) * 1e-12
    assert model.settling_time(edges, errors) == pytest.approx(6e-9)
    assert model.settling_time(edges, errors[::-1] * 0 + 1e-12) == 0.0
    assert math.isnan(model.settling_time(edges, numpy.full(10, 20e-12)))
    with pytest.raises(model.ModelError):
        model.settling_time(edges, errors[:5])


def test_band_step_voltage_linear():
    values, curves = model.read_parameters(LINEAR)
    step = 4.8e9 * 0.0065
    assert model.band_step_voltage(curves, "lo", 16, 0.6) == pytest.approx(step / 200e6, rel=1e-9)


def test_figures_on_straight_bands(tmp_path):
    found = model.figures(tmp_path, LINEAR, with_logic=False)
    for mode, gain in (("lo", 200e6), ("hi", 300e6)):
        code = round(28 * MODES[mode].kvco_hz_v * 7.3e-6 * 8.3e3 / (gain * 7e-6 * (8300 + 150)))
        loop = equations.Loop(icp_a=7e-6 * code, r_ohm=8300, c1_f=40e-12, c2_f=2.6e-12,
                              kvco_hz_v=gain, ratio=MODES[mode].ratio)
        assert found[f"{mode}_pump_python_cal"] == code
        assert found[f"{mode}_bw_mhz"] == pytest.approx(equations.bandwidth_hz(loop) / 1e6, rel=1e-6)
        assert found[f"{mode}_pm_deg"] == pytest.approx(equations.phase_margin_deg(loop), abs=1e-6)
        assert found[f"{mode}_bw_min_mhz"] == pytest.approx(found[f"{mode}_bw_max_mhz"], rel=1e-6)
        assert found[f"{mode}_step_model_vs_equations_pct"] < 2


def test_figures_take_the_codes_that_the_logic_stored(tmp_path, monkeypatch):
    stored = {"lock_time_us": 1.5, "cal_band_lo": 16, "cal_pump_lo": 40, "cal_band_hi": 16, "cal_pump_hi": 12}
    monkeypatch.setattr(model, "logic_run", lambda params: stored)
    found = model.figures(tmp_path, LINEAR)
    assert found["model_calibration_in_python"] == 0 and found["lock_time_us"] == 1.5
    for mode, gain in (("lo", 200e6), ("hi", 300e6)):
        pump = stored[f"cal_pump_{mode}"]
        loop = equations.Loop(icp_a=7e-6 * pump, r_ohm=8300, c1_f=40e-12, c2_f=2.6e-12,
                              kvco_hz_v=gain, ratio=MODES[mode].ratio)
        assert found[f"{mode}_pump"] == pump != found[f"{mode}_pump_python_cal"]
        assert found[f"{mode}_bw_mhz"] == pytest.approx(equations.bandwidth_hz(loop) / 1e6, rel=1e-6)


def test_figures_fall_back_to_the_arithmetic_without_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "logic_run", lambda params: {})
    found = model.figures(tmp_path, LINEAR)
    assert found["model_calibration_in_python"] == 1 and "lock_time_us" not in found
    assert found["lo_pump"] == found["lo_pump_python_cal"]


def test_deviation_free_period_start(tmp_path):
    record = model_record(tmp_path)
    # band 16 runs 4.8 GHz at 0.6 V in the straight case, so this period starts the model at 0.6 V
    started = dict(record, vtune_start_v=0.75, free_period_s=20 / 4.8e9)
    assert model.deviation(LINEAR, "lo", started, tmp_path / "free") < 0.5
    far = dict(record, free_period_s=20 / 9e9)
    with pytest.raises(model.ModelError):
        model.deviation(LINEAR, "lo", far, tmp_path / "far")


def test_deviation_vint_start(tmp_path):
    record = model_record(tmp_path)
    # vint 20 mV above vtune pushes the oscillator up at once, so the run no longer matches
    assert model.deviation(LINEAR, "lo", dict(record, vint_start_v=0.62), tmp_path / "vint") > 10
    assert model.deviation(LINEAR, "lo", dict(record, vint_start_v=0.6), tmp_path / "same") < 0.5


def test_wide_threshold():
    assert model.wide_threshold(0.55e-9, 0.65e-9) == pytest.approx(0.6e-9)
    for quiet, raised in ((0.55e-9, 1), (0.65e-9, 0.55e-9)):
        with pytest.raises(model.ModelError):
            model.wide_threshold(quiet, raised)


def test_bad_band_key_fails(tmp_path):
    broken = tmp_path / "key.params"
    broken.write_text(LINEAR.read_text().replace("lo_band_07_f2 ", "lo_band_7x_f2 "))
    with pytest.raises(model.ModelError):
        model.read_parameters(broken)


def test_the_arithmetic_stores_the_codes_that_the_logic_stores(tmp_path, monkeypatch):
    """pll_ctrl around the model on the slow corner's parameter file, against the Python
    arithmetic on the same file."""
    from sim import logic
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    values, curves = model.read_parameters(CASES / "logic_slow.params")
    stored = logic.lock_run(CASES / "logic_slow.params")
    for mode in MODES:
        chosen = model.calibrate(values, curves, mode)
        assert (chosen["band"], chosen["pump"]) == (stored[f"cal_band_{mode}"], stored[f"cal_pump_{mode}"])


# second-order parts of the transistors

def with_keys(tmp_path, name, **keys):
    path = tmp_path / name
    path.write_text(LINEAR.read_text() + "".join(f"{key} {value}\n" for key, value in keys.items()))
    return path


def test_model_pump_gain_matches_equations(tmp_path):
    weak = with_keys(tmp_path, "weak.params", pump_gain=0.6)
    values, curves = model.read_parameters(weak)
    loop = model.loop_at(values, curves, "hi", 16, 28, 0.6)
    full = model.loop_at(*model.read_parameters(LINEAR), "hi", 16, 28, 0.6)
    assert loop.icp_a == pytest.approx(0.6 * full.icp_a)
    run = model.run_model(weak, tmp_path / "weak", "hi", 16, 28, 11, 0.6, 30e-12)
    predicted = equations.phase_errors(loop, 30e-12, 10)
    assert model.step_agreement_pct(run["phase_error_s"], predicted) < 2
    ideal = equations.phase_errors(full, 30e-12, 10)
    assert model.step_agreement_pct(run["phase_error_s"], ideal) > 10


def test_model_tune_load_is_c2(tmp_path):
    loaded = with_keys(tmp_path, "loaded.params", tune_c_f=1.3e-12)
    larger = tmp_path / "larger.params"
    larger.write_text(LINEAR.read_text().replace("filter_c2_f 2.6e-12\n", "filter_c2_f 3.9e-12\n"))
    first = model.run_model(loaded, tmp_path / "loaded", "lo", 16, 28, 11, 0.6, 300e-12)
    second = model.run_model(larger, tmp_path / "larger", "lo", 16, 28, 11, 0.6, 300e-12)
    assert first["phase_error_s"] == pytest.approx(second["phase_error_s"], abs=1e-15)


def test_model_tune_lag_ends(tmp_path):
    """A lag that never returns leaves the loop a fraction of its gain; one that returns at once
    leaves all of it."""
    import dataclasses
    values, curves = model.read_parameters(LINEAR)
    loop = model.loop_at(values, curves, "hi", 16, 28, 0.6)
    held = with_keys(tmp_path, "held.params", tune_lag=0.4, tune_lag_s=1.0)
    quick = with_keys(tmp_path, "quick.params", tune_lag=0.4, tune_lag_s=1e-13)
    slow_run = model.run_model(held, tmp_path / "held", "hi", 16, 28, 11, 0.6, 30e-12)
    quick_run = model.run_model(quick, tmp_path / "quick", "hi", 16, 28, 11, 0.6, 30e-12)
    weaker = dataclasses.replace(loop, kvco_hz_v=0.6 * loop.kvco_hz_v)
    assert model.step_agreement_pct(slow_run["phase_error_s"], equations.phase_errors(weaker, 30e-12, 10)) < 2
    assert model.step_agreement_pct(quick_run["phase_error_s"], equations.phase_errors(loop, 30e-12, 10)) < 2


def test_model_second_order_keys_out_of_range_fail(tmp_path):
    for keys in ({"pump_gain": 0}, {"tune_lag": 1.0}, {"tune_lag_s": 0}, {"tune_c_f": -1e-15}):
        broken = with_keys(tmp_path, "broken.params", **keys)
        with pytest.raises(model.ModelError):
            model.run_model(broken, tmp_path / "broken", "lo", 16, 28, 3, 0.6, 0.0)


def held_train(share, sign, cycles=12, period=1 / 240e6, icp=140e-6, offset=5e-15):
    """Cycle widths and charges of a pump whose pulses give share of icp, plus a fixed charge."""
    widths = numpy.full(cycles, sign * 300e-12)
    return icp, widths, share * icp * widths + offset


def test_pump_gain_known_answer():
    assert model.pump_gain(held_train(0.8, 1), held_train(0.8, -1)) == pytest.approx(0.8)
    with pytest.raises(model.ModelError):
        model.pump_gain(held_train(0.8, 1, cycles=5), held_train(0.8, -1, cycles=5))
    with pytest.raises(model.ModelError):
        model.pump_gain(held_train(0.05, 1), held_train(0.05, -1, offset=0))


def lagged_runs(gain, lag, tau, capacitance, step=0.02, at=20e-9, frequency=7.68e9, stop=50e-9):
    """Two tank records of an oscillator whose tune response is lagged_phase, stepped both ways,
    and the tune currents of a port of the given capacitance with a 10 ps time constant."""
    time = numpy.arange(0.0, stop, 2e-12)
    runs = []
    for sign in (1, -1):
        after = numpy.clip(time - at, 0, None)
        cycles = frequency * time + sign * model.lagged_phase(after, gain, lag, tau, step)
        current = sign * step * capacitance / 10e-12 * numpy.where(time >= at, numpy.exp(-after / 10e-12), 0)
        runs.append((time, numpy.sin(2 * numpy.pi * cycles), current))
    return runs


def test_tune_figures_known_answer():
    found = model.tune_figures(*lagged_runs(320e6, 0.2, 6e-9, 130e-15))
    assert found["tune_step_gain_hz_v"] == pytest.approx(320e6, rel=0.01)
    assert found["tune_lag"] == pytest.approx(0.2, abs=0.01)
    assert found["tune_lag_s"] == pytest.approx(6e-9, rel=0.05)
    assert found["tune_c_f"] == pytest.approx(130e-15, rel=0.01)


def test_tune_figures_refuse_short_or_parted_runs():
    up, down = lagged_runs(320e6, 0.2, 6e-9, 130e-15)
    with pytest.raises(model.ModelError):
        model.tune_figures(*lagged_runs(320e6, 0.2, 6e-9, 130e-15, stop=22e-9))
    shifted = (down[0], numpy.roll(down[1], 30), down[2])
    with pytest.raises(model.ModelError):
        model.tune_figures(up, shifted)
