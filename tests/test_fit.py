import json
import math
import os
from pathlib import Path

import pytest

from sim import fit, osc, spice
from sim.modes import MODES

# a bank of 1 pF plus 20 fF a code on a 0.5 nH coil, 100 MHz/V of varactor gain
INDUCTANCE = 0.5e-9


def frequency(code, vtune):
    base = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (1e-12 + 20e-15 * code)))
    return base + 100e6 * (vtune - 0.6)


def fake_run(job):
    """A run of the oscillator bench, from the bank above, with its folder recorded."""
    params = job["params"]
    code = sum(params[f"b{index}"] << index for index in range(5))
    settled = 1.001 if job["name"].endswith("_settled") else 1.0
    Path(job["folder"], job["name"]).mkdir(parents=True)
    return {"freq_ghz": frequency(code, params["vtune"]) * settled / 1e9, "amp_diff": 0.8}


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setattr(osc, "run_job", fake_run)
    monkeypatch.setattr(spice, "parallel", lambda function, jobs, count=None: [function(job) for job in jobs])


def nearest(target):
    return min(range(32), key=lambda code: abs(frequency(code, 0.6) - target))


def probe_results(order=(0, 16, 31)):
    results = {}
    for mode in MODES:
        for code, given in zip(fit.PROBE_CODES, order):
            results[osc.osc_job(mode, code, 0.6)["name"]] = {"freq_ghz": frequency(given, 0.6) / 1e9}
    return results


@pytest.mark.parametrize("target", [frequency(9, 0.6), frequency(23.4, 0.6), frequency(2, 0.6)])
def test_probed_codes_find_the_target_band(target):
    chosen = fit.probed_codes(probe_results(), "lo", target)
    assert chosen == fit.around(nearest(target))


def test_probed_codes_refuse_a_bank_that_does_not_fall():
    with pytest.raises(spice.SimulationError):
        fit.probed_codes(probe_results(order=(0, 31, 16)), "hi", frequency(9, 0.6))


def test_around_stays_inside_the_bank():
    assert fit.around(0) == [0, 1]
    assert fit.around(31) == [30, 31]
    assert fit.around(12) == [11, 12, 13]


def test_target_fit_stays_in_its_own_folder(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "TARGET", {"lo": frequency(9, 0.6), "hi": frequency(20, 0.7)})
    first = fit.target_fit(tmp_path / "first")
    second = fit.target_fit(tmp_path / "second")
    assert first == second
    assert sorted(first["modes"]["lo"]["bands"]) == ["10", "8", "9"]
    assert first["modes"]["lo"]["code"] == 9
    assert first["modes"]["hi"]["code"] == 20
    band = first["modes"]["lo"]["bands"]["9"]
    assert band["f_hz"][2] == pytest.approx(1.001 * frequency(9, 0.6), rel=1e-9)
    assert band["kvco_hz_v"] == pytest.approx(1.001 * 100e6, rel=1e-6)
    made = {path.parent.parent for path in tmp_path.glob("*/*/*")}
    assert made == {tmp_path / "first", tmp_path / "second"}


def test_holding_refits_only_for_a_band_outside_the_fit(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "TARGET", {"lo": frequency(9, 0.6), "hi": frequency(20, 0.6)})
    fitted = fit.target_fit(tmp_path / "fit")
    assert fit.holding(fitted, {"lo": 9, "hi": 20}, tmp_path / "wider") is fitted
    assert not (tmp_path / "wider").exists()
    wider = fit.holding(fitted, {"lo": 7, "hi": 20}, tmp_path / "wider")
    assert sorted(int(code) for code in wider["modes"]["lo"]["bands"]) == [6, 7, 8, 9, 10]
    assert sorted(int(code) for code in wider["modes"]["hi"]["bands"]) == [19, 20, 21]
    assert {path.name.rsplit("_", 1)[0] for path in (tmp_path / "wider").iterdir()} == {"osc_lo_6", "osc_lo_7"}
    assert wider["modes"]["lo"]["bands"]["7"]["f_hz"][2] == pytest.approx(1.001 * frequency(7, 0.6), rel=1e-9)
    assert wider["modes"]["lo"]["bands"]["9"] == fitted["modes"]["lo"]["bands"]["9"]


def test_a_fit_older_than_its_sources_is_made_again(tmp_path, monkeypatch):
    source = tmp_path / "vco_core.spice"
    source.write_text("* core\n")
    target = tmp_path / "fit" / "tt.json"
    monkeypatch.setattr(fit, "sources", lambda: [source])
    monkeypatch.setattr(fit, "path", lambda: target)
    made = []
    monkeypatch.setattr(fit, "fit", lambda workdir, count=None: made.append(workdir) or {"made": len(made)})

    assert fit.load_or_make(tmp_path / "work") == {"made": 1}
    assert json.loads(target.read_text()) == {"made": 1}
    assert fit.current(target)
    assert fit.load_or_make(tmp_path / "work") == {"made": 1}

    later = target.stat().st_mtime + 10
    os.utime(source, (later, later))
    assert not fit.current(target)
    assert fit.load_or_make(tmp_path / "work") == {"made": 2}
    assert len(made) == 2


def test_the_fit_sources_hold_the_circuits_and_the_bench():
    names = {path.relative_to(spice.ROOT).as_posix() for path in fit.sources()}
    assert {"analog/vco_core.spice", "analog/bank.spice", "benches/osc.sp", "sim/fit.py"} <= names
