from dataclasses import replace
from pathlib import Path

import pytest

from sim import logic, modes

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
