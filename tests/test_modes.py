import re
from pathlib import Path

import pytest

from sim import fit, loop, modes, osc
from sim.modes import MODES

ROOT = Path(__file__).resolve().parent.parent


def code_of(params, prefix, count):
    return sum(params[f"{prefix}{index}"] << index for index in range(count))


def fitted(mode, code=16):
    """A fit of one band, 150 MHz/V about the target, with neighbours."""
    bands = {str(c): {"vtune": [0.3, 0.6, 0.9], "f_hz": [MODES[mode].target_hz + 150e6 * (v - 0.6)
                                                        - 30e6 * (c - code) for v in (0.3, 0.6, 0.9)],
                      "f0_hz": MODES[mode].target_hz - 30e6 * (c - code)} for c in (code - 1, code, code + 1)}
    return {"modes": {mode: {"code": code, "bands": bands}}}


def test_bits_round_trip_and_range():
    assert code_of(modes.bits(22, 5, "b"), "b", 5) == 22
    assert modes.bits(1, 4, "t") == {"t0": 1, "t1": 0, "t2": 0, "t3": 0}
    for value, count in ((32, 5), (-1, 4), (64, 6)):
        with pytest.raises(modes.CodeError):
            modes.bits(value, count, "x")


@pytest.mark.parametrize("mode", sorted(MODES))
def test_oscillator_bench_runs_the_table(mode):
    entry = MODES[mode]
    for job in (osc.osc_job(mode, 9, 0.6), osc.startup_job(mode, 9, 1), osc.tank_job(mode, 9)):
        params = job["params"]
        assert params["mode"] == entry.mode
        assert code_of(params, "t", 4) == entry.tail
        assert code_of(params, "b", 5) == 9
    assert osc.osc_job(mode, 9, 0.6)["params"]["tstep"] == entry.max_step_s
    assert osc.osc_job(mode, 9, 0.6)["params"]["swing"] == entry.kick_swing
    assert fit.TARGET[mode] == entry.target_hz


@pytest.mark.parametrize("mode", sorted(MODES))
def test_loop_runs_the_table(mode):
    entry = MODES[mode]
    model = loop.oscillator(mode, fitted(mode), 16)
    values = loop.codes(mode, model, 23)
    assert values["mode"] == entry.mode
    assert code_of(values, "t", 4) == entry.tail
    assert code_of(values, "b", 5) == model["band"] == 16
    assert code_of(values, "c", 6) == 23
    assert loop.oscillator(mode, fitted(mode), 15)["band"] == 15
    ten = loop.ten_cycle_params(mode, model, 23, 300e-12)
    assert ten["tmax"] == entry.max_step_s and ten["swing"] == entry.kick_swing
    settle, _ = loop.settle_params(mode, model, 23, 0.1, 1e-6)
    assert settle["ratio"] == entry.ratio and settle["mode"] == entry.mode


def test_logic_reset_values_are_the_table():
    assert modes.main(["modes", "--check"]) == 0
    text = modes.PACKAGE.read_text()
    for mode, entry in MODES.items():
        suffix = mode.capitalize()
        assert re.search(rf"Band{suffix}\s*=\s*5'd{entry.band};", text)
        assert re.search(rf"Tail{suffix}\s*=\s*4'd{entry.tail};", text)
        assert re.search(rf"Pump{suffix}\s*=\s*6'd{entry.pump};", text)
        assert re.search(rf"Ratio{suffix}\s*=\s*6'd{entry.ratio};", text)


def test_a_stale_package_is_caught(tmp_path, monkeypatch):
    stale = tmp_path / "pll_modes_pkg.sv"
    stale.write_text(modes.package_text().replace("5'd16", "5'd15", 1))
    monkeypatch.setattr(modes, "PACKAGE", stale)
    assert modes.main(["modes", "--check"]) == 1
    monkeypatch.setattr(modes, "PACKAGE", tmp_path / "missing.sv")
    assert modes.main(["modes", "--check"]) == 1


def test_no_deck_decodes_a_code():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        assert not re.search(r"floor\(\s*(code|tail)", deck.read_text()), deck.name
