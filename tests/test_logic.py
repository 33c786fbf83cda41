from dataclasses import replace
from types import SimpleNamespace
from pathlib import Path

import pytest

from sim import logic, model, modes

CASES = Path(__file__).parent / "cases"


def test_bench_output_is_read():
    result = logic.parse_bench((CASES / "logic_bench_good.log").read_text())
    assert result["failures"] == 1
    assert result["passed"] == ["cold_start_lo", "mode_change_hi_to_lo"]
    assert result["missed"] == [("cold_start_hi", "pump code 14, the model wants 17.8")]
    assert result["lock_time_us"] == pytest.approx(4.25)
    assert result["calibrated"] == {"cal_band_lo": 11, "cal_pump_lo": 25, "cal_band_hi": 15, "cal_pump_hi": 23}


def test_garbled_bench_output_fails():
    with pytest.raises(logic.LogicError, match="unparsed"):
        logic.parse_bench((CASES / "logic_bench_garbled.log").read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no failures line"),
    ("PASS cold_start_lo\n", "no failures line"),
    ("failures = 0\n", "no case"),
    ("PASS cold_start_lo\nfailures = 1\n", "counts 1 failures but printed 0"),
    ("FAIL cold_start_lo: no lock\nFAIL slip: no loss of lock\nfailures = 1\n", "counts 1"),
    ("FAIL cold_start_lo\nfailures = 1\n", "unparsed"),
    ("PASS cold_start_lo\nfailures = 0\nfailures = 0\n", "unparsed"),
    ("PASS cold_start_lo\nfailures = 0\nERROR: something\n", "unparsed"),
    ("PASS lock_time\ncal_band_lo = 11\ncal_pump_lo = 25\nfailures = 0\n", "only cal_band_lo, cal_pump_lo"),
])
def test_incomplete_bench_output_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_bench(text)


def test_reset_output_is_read():
    assert logic.parse_reset((CASES / "logic_reset_good.log").read_text()) == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = 1.5\n", "reset_unknown_outputs = -1\n",
                                  "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
                                  "reset_unknown_outputs = 0\nFATAL: x\n"])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_gain_target_follows_the_mode_table():
    low = modes.MODES["lo"]
    # 28 x 150 MHz/V x 4 units x 7.3 uA x 8.3 kohm / 20 x 16384 / 240 MHz
    assert logic.gain_target(replace(low, kvco_hz_v=150e6, ratio=20)) == 3474
    assert logic.gain_target(replace(low, kvco_hz_v=300e6, ratio=20)) == 6949
    assert logic.gain_target(replace(low, kvco_hz_v=150e6, ratio=40)) == 1737
    assert logic.band_step_count(replace(low, band_step=0.0065)) == 13


def test_packages_are_current():
    logic.check_packages()


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError, match="iverilog is not installed"):
        logic.compile_bench("pll_ctrl_reset_tb", logic.DESIGN + [logic.RESET_BENCH], tmp_path)


def test_benches_compile(tmp_path):
    assert logic.compile_bench("pll_ctrl_tb", logic.DESIGN + [logic.MODEL, logic.BENCH], tmp_path).exists()
    assert logic.compile_bench("pll_ctrl_reset_tb", logic.DESIGN + [logic.RESET_BENCH], tmp_path).exists()


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire x = ; endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.compile_bench("broken", [broken], tmp_path)


def test_reset_test_runs(tmp_path):
    assert logic.run_reset(tmp_path) == 0


def test_every_case_of_the_bench_is_run():
    names = logic.bench_cases()
    assert names[0] == "cold_start_lo" and "lock_time" in names and "stale_codes" in names
    assert len(names) == len(set(names))


def test_single_case_results_add_up():
    first = {"passed": ["a"], "missed": [("b", "late")], "failures": 1, "lock_time_us": None}
    second = {"passed": ["c"], "missed": [], "failures": 0, "lock_time_us": 1.85}
    for results in ([first, second], [second, first]):
        merged = logic.merge(results)
        assert merged["failures"] == 1 and merged["lock_time_us"] == 1.85
        assert sorted(merged["passed"]) == ["a", "c"] and merged["missed"] == [("b", "late")]


def test_new_cases_are_run():
    names = logic.bench_cases()
    for name in ("status_after_write", "start_in_mode_state", "poll_after_mode_change", "gap_at_carry",
                 "gain_failure", "third_timeout"):
        assert name in names


# parameter files of the bench

def _model_file():
    values, curves = model.read_parameters(CASES / "model_linear.params")
    return values, curves


def test_gap_opens_between_bands_15_and_16():
    values, curves = _model_file()
    target = values["reference_hz"] * values["ratio_lo"]
    below, above = logic.gap_factors(values, curves)
    _, gap = logic.case_files(values, curves)["gap"]
    fast = model.curve_frequency(gap["lo"][15], values["vtmon_lo_v"])
    slow = model.curve_frequency(gap["lo"][16], values["vtmon_hi_v"])
    assert fast / target == pytest.approx(1.003, abs=1e-9)
    assert slow / target == pytest.approx(0.997, abs=1e-9)
    # Straight bands of 0.65 % a code with band 16 on target at 0.6 V overlap by far more than a
    # step, so band 15 comes down about 0.4 % and band 16 up about 1 % before the factors.
    assert below == pytest.approx(1.003 / model.curve_frequency(curves["lo"][15], 0.35) * target)
    assert 1.0 < below < 1.01 and 0.98 < above < 1.0
    assert model.curve_frequency(gap["lo"][14], 0.6) == pytest.approx(
        below * model.curve_frequency(curves["lo"][14], 0.6))
    assert model.curve_frequency(gap["lo"][17], 0.6) == pytest.approx(
        above * model.curve_frequency(curves["lo"][17], 0.6))
    assert model.curve_frequency(gap["hi"][15], 0.6) == model.curve_frequency(curves["hi"][15], 0.6)


def test_flat_bands_hold_their_frequency_at_vmid():
    values, curves = _model_file()
    _, flat = logic.case_files(values, curves)["flat"]
    for code in (0, 16, 31):
        held = model.curve_frequency(curves["lo"][code], values["vmid_v"])
        for vtune in (0.3, 0.6, 0.9):
            assert model.curve_frequency(flat["lo"][code], vtune) == pytest.approx(held, rel=1e-12)
    assert model.curve_frequency(flat["hi"][0], 0.3) > model.curve_frequency(flat["hi"][1], 0.3)


def test_case_files_are_written_with_their_revision(tmp_path, monkeypatch):
    paths = {name: tmp_path / f"logic_{name}.params" for name in logic.PARAMS}
    monkeypatch.setattr(logic, "PARAMS", paths)
    logic.write_cases(CASES / "model_linear.params", made_from="abc1234-dirty")
    values, curves = _model_file()
    for name, path in paths.items():
        lines = path.read_text().splitlines()
        assert lines[0].startswith("# Generated by `make logic-cases`")
        assert lines[1] == "# revision abc1234-dirty"
        read, _ = model.read_parameters(path)
        assert read == values
    _, stale = model.read_parameters(paths["stale"])
    assert model.curve_frequency(stale["lo"][3], 0.5) == pytest.approx(
        1.018 * model.curve_frequency(curves["lo"][3], 0.5))


def test_case_files_from_a_garbled_or_missing_file_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "PARAMS", {name: tmp_path / f"{name}.params" for name in logic.PARAMS})
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "model_linear.params").read_text().replace("vtmon_lo_v", "vtmon_lo_v x\n#", 1))
    with pytest.raises(model.ModelError):
        logic.write_cases(garbled, made_from="abc1234")
    with pytest.raises(model.ModelError):
        logic.write_cases(tmp_path / "none.params", made_from="abc1234")
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in (CASES / "model_linear.params").read_text().splitlines()
                               if not line.startswith("vtmon_lo_v")) + "\n")
    with pytest.raises(logic.LogicError, match="no vtmon_lo_v"):
        logic.write_cases(short, made_from="abc1234")
    assert not any((tmp_path / f"{name}.params").exists() for name in logic.PARAMS)


def test_revision_that_cannot_be_read_fails(monkeypatch):
    monkeypatch.setattr(logic.subprocess, "run",
                        lambda *args, **kwargs: SimpleNamespace(returncode=128, stdout="", stderr="not a repository"))
    with pytest.raises(logic.LogicError, match="git describe failed"):
        logic.revision()


def test_committed_case_files_name_their_generator_and_revision():
    for path in logic.PARAMS.values():
        lines = path.read_text().splitlines()
        assert lines[0].startswith("# Generated by `make logic-cases`"), path
        assert lines[1].startswith("# revision ") and len(lines[1].split()[2]) >= 7, path


def test_committed_gap_file_has_no_overlap_at_the_carry():
    values, curves = model.read_parameters(logic.PARAMS["gap"])
    target = values["reference_hz"] * values["ratio_lo"]
    fast = model.curve_frequency(curves["lo"][15], values["vtmon_lo_v"])
    slow = model.curve_frequency(curves["lo"][16], values["vtmon_hi_v"])
    assert slow < target < fast
