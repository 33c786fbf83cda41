import pytest

from sim import fit, logic, loop, model


def band(code):
    return {"vtune": [0.3, 0.6, 0.9], "f_hz": [4.8e9 - 1e7 * code + 1e8 * (v - 0.6) for v in (0.3, 0.6, 0.9)]}


def fitted(codes):
    return {"modes": {mode: {"code": codes[len(codes) // 2], "settling_ratio": 1.0,
                             "bands": {str(code): band(code) for code in codes}} for mode in ("lo", "hi")}}


@pytest.fixture
def benches(monkeypatch, tmp_path):
    """The benches behind loop.calibrated, replaced by their results; the logic's stored codes
    are set by the test."""
    made = {"fits": [], "params": 0}
    monkeypatch.setattr(fit, "target_fit", lambda folder, count=None: fitted([11, 12, 13]))

    def holding(found, wanted, folder, count=None):
        made["fits"].append(dict(wanted))
        codes = sorted({c for mode in wanted for c in fit.around(wanted[mode])} | {11, 12, 13})
        return found if all(str(c) in found["modes"]["lo"]["bands"] for c in fit.around(wanted["lo"])) \
            else fitted(codes)

    def parameters(folder, found, pumped, benched):
        made["params"] += 1
        return tmp_path / f"model_{made['params']}.params"

    monkeypatch.setattr(fit, "holding", holding)
    monkeypatch.setattr(model, "block_benches", lambda folder: {"vtmon": {}, "detector": {}})
    monkeypatch.setattr(model, "pump_figures_at", lambda folder: {"filter_r_kohm": 8.3})
    monkeypatch.setattr(model, "parameters", parameters)
    return made


def stores(monkeypatch, by_file):
    def lock_run(path):
        lo, hi = by_file[path.rsplit("/", 1)[1]]
        return {"lock_time_us": 2.0, "cal_band_lo": lo[0], "cal_pump_lo": lo[1],
                "cal_band_hi": hi[0], "cal_pump_hi": hi[1]}
    monkeypatch.setattr(logic, "lock_run", lock_run)


def test_the_lock_runs_get_the_logic_codes(benches, monkeypatch, tmp_path):
    stores(monkeypatch, {"model_1.params": ((12, 26), (13, 23))})
    _, _, params, stored = loop.calibrated(tmp_path, 1)
    assert stored == {"lo": {"band": 12, "pump": 26}, "hi": {"band": 13, "pump": 23}}
    assert benches["params"] == 1

    handed = []
    monkeypatch.setattr(loop, "settle", lambda folder, mode, found, chosen: handed.append((mode, chosen))
                        or {"settle_locked": 1, "settle_phase_err_ps": 1.0})
    monkeypatch.setattr(loop, "ten_cycle_run", lambda folder, mode, found, chosen: handed.append((mode, chosen))
                        or {"period": 1 / 240e6})
    monkeypatch.setattr(loop, "ten_cycle", lambda folder, mode, error, blocks, found, chosen, printed:
                        handed.append((mode, chosen)) or {"tc_locked": 1})
    monkeypatch.setattr(loop.spice, "parallel", lambda function, jobs, count=None: [function(job) for job in jobs])
    loop.lock_runs(tmp_path / "loop", ["lo", "hi"], {}, fitted([11, 12, 13]), stored)
    assert len(handed) == 6
    for mode, chosen in handed:
        assert chosen == stored[mode]


def test_a_band_outside_the_fit_is_fitted_and_calibrated_again(benches, monkeypatch, tmp_path):
    stores(monkeypatch, {"model_1.params": ((14, 26), (12, 23)), "model_2.params": ((13, 25), (12, 23))})
    found, _, params, stored = loop.calibrated(tmp_path, 1)
    assert benches["fits"] == [{"lo": 14, "hi": 12}]
    assert benches["params"] == 2
    assert stored["lo"] == {"band": 13, "pump": 25}
    assert "14" in found["modes"]["lo"]["bands"]


def test_a_stored_band_that_stays_outside_the_fit_fails(benches, monkeypatch, tmp_path):
    stores(monkeypatch, {"model_1.params": ((14, 26), (12, 23)), "model_2.params": ((20, 25), (12, 23))})
    with pytest.raises(loop.LockError, match="band 20"):
        loop.calibrated(tmp_path, 1)
