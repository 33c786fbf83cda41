import pytest

from sim import margin, osc, spice, stress


def run_figures(freq_ghz=5.0, gate=(0.02, -0.02), drain=(1.15, 0.41), source=(1.1, 0.45),
                bank_gate=(1.3, 1.2), bank_drain=(0.05, -0.04), bank_source=(0.06, -0.03),
                mode_oxide=(1.17, 1.16), bank_oxide=(1.27, 1.28), swing=0.74):
    return {
        "freq_ghz": freq_ghz, "amp_sec": swing,
        "mode_gate_source_max": mode_oxide[0], "mode_gate_drain_max": mode_oxide[1],
        "mode_gate_max": gate[0], "mode_gate_min": gate[1],
        "mode_drain_max": drain[0], "mode_drain_min": drain[1],
        "mode_source_max": source[0], "mode_source_min": source[1],
        "bank_gate_source_max": bank_oxide[0], "bank_gate_drain_max": bank_oxide[1],
        "bank_gate_max": bank_gate[0], "bank_gate_min": bank_gate[1],
        "bank_drain_high": bank_drain[0], "bank_drain_low": bank_drain[1],
        "bank_source_high": bank_source[0], "bank_source_low": bank_source[1],
    }


def test_switch_stress_of_a_known_run():
    mode = stress.switch_stress(run_figures(), "run", "mode")
    assert mode["gate_source_max"] == pytest.approx(1.17)
    assert mode["gate_drain_max"] == pytest.approx(1.16)
    assert mode["junction_forward_max"] == 0.0
    assert mode["junction_reverse_max"] == pytest.approx(1.15)
    assert mode["gate_bulk_max"] == pytest.approx(0.02)
    bank = stress.switch_stress(run_figures(), "run", "bank")
    assert bank["junction_forward_max"] == pytest.approx(0.04)
    assert bank["junction_reverse_max"] == pytest.approx(0.06)
    assert bank["gate_bulk_max"] == pytest.approx(1.3)


def test_forward_bias_from_either_terminal():
    for drain, source in (((1.0, -0.2), (1.0, -0.05)), ((1.0, -0.05), (1.0, -0.2))):
        value = stress.switch_stress(run_figures(drain=drain, source=source), "run", "mode")
        assert value["junction_forward_max"] == pytest.approx(0.2)


def test_missing_or_garbled_figure_fails():
    figures = run_figures()
    del figures["bank_drain_low"]
    with pytest.raises(spice.SimulationError):
        stress.switch_stress(figures, "run", "bank")
    with pytest.raises(spice.SimulationError):
        stress.switch_stress(run_figures(mode_oxide=(float("nan"), 1.0)), "run", "mode")


def all_runs(worst_name, worst, freq_of=lambda mode: 5.0 if mode == "lo" else 7.8):
    results = {}
    for job in stress.jobs():
        mode = "lo" if job["params"]["mode"] == osc.TABLE["lo"].mode else "hi"
        oxide = (worst, 1.0) if job["name"] == worst_name else (1.0, 1.0)
        results[job["name"]] = run_figures(freq_ghz=freq_of(mode), mode_oxide=oxide)
    return results


def test_worst_run_is_taken_wherever_it_is():
    names = [job["name"] for job in stress.jobs()]
    for name in (names[0], names[-1]):
        found = stress.figures(all_runs(name, 1.25))
        assert found["mode_gate_oxide_max_v"] == pytest.approx(1.25)
        assert found["mode_gate_source_max_v"] == pytest.approx(1.25)


def test_run_in_the_other_mode_fails():
    with pytest.raises(spice.SimulationError, match="outside its mode"):
        stress.figures(all_runs("", 1.0, freq_of=lambda mode: 4.9))


# model rows from the short band fit

LIMITS = [("phase_margin_low", "lo_pm_deg", 55, None), ("bandwidth_low", "lo_bw_mhz", 2.25, 3.75)]


def test_rows_are_read_from_the_locked_limits():
    rows = dict((name, rest) for name, *rest in margin.rows())
    assert rows["phase_margin_low"] == ["lo_pm_deg", 55, None]
    assert rows["bandwidth_high"] == ["hi_bw_mhz", 2.25, 3.75]
    with pytest.raises(KeyError):
        margin.rows(names=("no_such_row",))


def test_misses_of_known_figures():
    assert spice.row_misses({"lo_pm_deg": 62.1, "lo_bw_mhz": 2.8}, LIMITS) == []
    assert spice.row_misses({"lo_pm_deg": 50.3, "lo_bw_mhz": 2.8}, LIMITS) == ["phase_margin_low (lo_pm_deg = 50.3)"]
    assert spice.row_misses({"lo_pm_deg": 62.1, "lo_bw_mhz": 3.9}, LIMITS) == ["bandwidth_low (lo_bw_mhz = 3.9)"]
    assert spice.row_misses({"lo_pm_deg": 62.1, "lo_bw_mhz": 2.0}, LIMITS) == ["bandwidth_low (lo_bw_mhz = 2)"]


def test_missing_figure_is_a_miss():
    assert spice.row_misses({"lo_bw_mhz": 2.8}, LIMITS) == ["phase_margin_low (no lo_pm_deg)"]
    assert spice.row_misses({"lo_pm_deg": float("nan"), "lo_bw_mhz": 2.8}, LIMITS) == ["phase_margin_low (no lo_pm_deg)"]
    assert spice.row_misses({"lo_pm_deg": float("inf"), "lo_bw_mhz": 2.8}, LIMITS) == ["phase_margin_low (no lo_pm_deg)"]


def band_runs(swing=0.8):
    results = {}
    for job in margin.fit_jobs():
        params = job["params"]
        code = sum(params[f"b{index}"] << index for index in range(5))
        base = 4.8e9 if params["mode"] == osc.TABLE["lo"].mode else 7.7e9
        results[job["name"]] = {"freq_ghz": (base - 30e6 * code + 150e6 * (params["vtune"] - 0.6)) / 1e9,
                                "amp_diff": swing}
    return results


def test_short_fit_holds_every_measured_band():
    result = margin.short_fit(band_runs())
    for mode in osc.MODES:
        bands = result["modes"][mode]["bands"]
        assert sorted(bands, key=int) == [str(code) for code in margin.CODES]
        assert bands["8"]["vtune"] == list(osc.TUNE)
    assert result["modes"]["lo"]["bands"]["15"]["f_hz"][1] == pytest.approx(4.8e9 - 450e6)


def test_short_fit_refuses_a_stopped_oscillator():
    with pytest.raises(spice.SimulationError):
        margin.short_fit(band_runs(swing=0.05))


# start-up check

def test_startup_check_names_the_runs_in_the_other_mode(monkeypatch, tmp_path):
    def measure(workdir, jobs, count=None):
        results = {}
        for job in jobs:
            low = job["params"]["mode"] == osc.TABLE["lo"].mode
            swing = 1.0 if not low else 0.35
            results[job["name"]] = {"freq_ghz": 4.95, "amp_diff": swing, "amp_before": swing}
        return results

    monkeypatch.setattr(osc, "measure", measure)
    found, wrong = osc.startup_check(tmp_path)
    assert wrong == ["startup_hi_0_1", "startup_hi_0_2"]
    assert found["startup_lo_0_1_freq_ghz"] == pytest.approx(4.95)


def test_startup_check_without_a_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "measure", lambda workdir, jobs, count=None: {job["name"]: {} for job in jobs})
    with pytest.raises(spice.SimulationError):
        osc.startup_check(tmp_path)
