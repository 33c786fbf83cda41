import pytest

from sim import fit, osc
from sim.spice import SimulationError


def quadratic(f0, slope, curve, tunes=(0.3, 0.6, 0.9), swing=0.8):
    return [(v, f0 + slope * (v - 0.6) + curve * (v - 0.6) ** 2, swing) for v in tunes]


def test_band_fit_returns_centre_and_slope():
    centre, slope = osc.band_fit(quadratic(4.8e9, 1.2e8, -4e7))
    assert centre == pytest.approx(4.8e9)
    assert slope == pytest.approx(1.2e8)
    with pytest.raises(ValueError):
        osc.band_fit(quadratic(4.8e9, 1e8, 0, tunes=(0.3, 0.4)))


def table_with(step, spans):
    """Bands stepping down by step with a linear span each (Hz over 0.3 to 0.9 V)."""
    return {code: quadratic(5e9 - index * step, span / 0.6, 0)
            for index, (code, span) in enumerate(spans)}


def test_overlap_of_a_known_pair():
    # span 2 steps: bands overlap by one step, 100 %
    table = table_with(25e6, [(0, 50e6), (1, 50e6)])
    share, low, high = osc.overlap(table, ((0, 1),))
    assert share == pytest.approx(100.0)
    assert (low, high) == (0, 1)


def test_overlap_picks_the_worst_pair_in_either_order():
    table = {0: quadratic(5.0e9, 50e6 / 0.6, 0), 1: quadratic(4.975e9, 50e6 / 0.6, 0),
             2: quadratic(4.95e9, 30e6 / 0.6, 0), 3: quadratic(4.925e9, 30e6 / 0.6, 0)}
    for pairs in (((0, 1), (2, 3)), ((2, 3), (0, 1))):
        share, low, _ = osc.overlap(table, pairs)
        assert share == pytest.approx(20.0)
        assert low == 2


def test_gap_between_bands_is_negative():
    table = table_with(50e6, [(0, 25e6), (1, 25e6)])
    assert osc.overlap(table, ((0, 1),))[0] == pytest.approx(-50.0)


def test_bands_in_the_wrong_order_raise():
    table = table_with(-25e6, [(0, 50e6), (1, 50e6)])
    with pytest.raises(ValueError):
        osc.overlap(table, ((0, 1),))


def started(frequency, swing, before=None):
    return {"freq_ghz": frequency, "amp_diff": swing, "amp_before": swing if before is None else before}


def test_startup_judges_the_mode_and_the_swing():
    assert osc.startup_ok(started(4.8, 0.8), "lo", "run")
    assert not osc.startup_ok(started(7.7, 0.8), "lo", "run")
    assert osc.startup_ok(started(7.7, 0.8), "hi", "run")
    assert not osc.startup_ok(started(4.8, 0.8), "hi", "run")
    assert not osc.startup_ok(started(7.7, 0.05), "hi", "run")
    with pytest.raises(SimulationError):
        osc.startup_ok({"amp_diff": 0.8, "amp_before": 0.8}, "hi", "run")


def test_growth_of_a_known_envelope():
    assert osc.growth(started(6.6, 0.30, 0.25), "run") == pytest.approx(0.2)
    assert osc.growth(started(6.6, 0.30, 0.15), "run") == pytest.approx(1.0)
    assert osc.growth(started(6.6, 0.25, 0.30), "run") == pytest.approx(-1 / 6)


def test_growing_envelope_fails_and_flat_one_passes():
    # slow, high mode, code 31, kicked on the secondary: judged at 7 ns and at 14 ns
    assert not osc.startup_ok(started(6.59, 0.241, 0.170), "hi", "run")
    assert osc.startup_ok(started(6.63, 0.281, 0.280), "hi", "run")
    assert osc.startup_ok(started(6.63, 0.300, 0.288), "hi", "run")
    assert not osc.startup_ok(started(6.63, 0.300, 0.282), "hi", "run")
    # a dying envelope is not flat either
    assert not osc.startup_ok(started(6.63, 0.282, 0.300), "hi", "run")


def test_growth_needs_both_swings():
    with pytest.raises(SimulationError):
        osc.startup_ok({"freq_ghz": 6.6, "amp_diff": 0.28}, "hi", "run")
    with pytest.raises(SimulationError):
        osc.growth({"freq_ghz": 6.6, "amp_before": 0.28}, "run")
    with pytest.raises(SimulationError):
        osc.growth(started(6.6, 0.28, float("nan")), "run")
    with pytest.raises(SimulationError):
        osc.growth(started(6.6, 0.28, 0.0), "run")


def test_largest_growth_in_either_order():
    runs = {"a": started(6.6, 0.28, 0.27), "b": started(6.6, 0.28, 0.20), "c": started(6.6, 0.20, 0.28)}
    assert osc.largest_growth(runs, ["a", "b"]) == pytest.approx(0.4)
    assert osc.largest_growth(runs, ["b", "a"]) == pytest.approx(0.4)
    assert osc.largest_growth(runs, ["a", "c"]) == pytest.approx(-2 / 7)
    assert osc.largest_growth(runs, ["c", "a"]) == pytest.approx(-2 / 7)


def test_startup_runs_are_judged_over_their_last_two_nanoseconds():
    for mode in osc.MODES:
        params = osc.startup_job(mode, 31, 2)["params"]
        stop, judged, before = (float(params[key].rstrip("n")) for key in ("tstop", "tmeas", "tprior"))
        assert stop == pytest.approx(1e9 * osc.STARTUP_STOP[mode])
        assert (stop - judged, judged - before) == (pytest.approx(2.0), pytest.approx(2.0))
    assert osc.STARTUP_STOP["hi"] > osc.STARTUP_STOP["lo"]


def test_band_table_raises_on_missing_or_dead_runs():
    results = {osc.osc_job("lo", 0, v)["name"]: {"freq_ghz": 5.0, "amp_diff": 0.8}
               for v in osc.TUNE}
    assert osc.band_table(results, "lo", codes=(0,))[0][1][1] == pytest.approx(5e9)
    dead = dict(results)
    dead[osc.osc_job("lo", 0, 0.9)["name"]] = {"freq_ghz": 5.0, "amp_diff": 0.01}
    with pytest.raises(SimulationError):
        osc.band_table(dead, "lo", codes=(0,))
    missing = dict(results)
    missing[osc.osc_job("lo", 0, 0.3)["name"]] = {"amp_diff": 0.8}
    with pytest.raises(SimulationError):
        osc.band_table(missing, "lo", codes=(0,))


def test_fit_chooses_the_band_nearest_mid_tune():
    bands = {4: quadratic(4.86e9, 1e8, 0), 5: quadratic(4.81e9, 1e8, 0),
             6: quadratic(4.76e9, 1e8, 0)}
    code, vtune = fit.choose_band(bands, 4.8e9)
    assert code == 5
    assert vtune == pytest.approx(0.5)
    with pytest.raises(SimulationError):
        fit.choose_band(bands, 6e9)


def test_tune_for_finds_the_crossing_of_a_known_curve():
    from sim.fit import tune_for
    curve = lambda vtune: 4.8e9 + 150e6 * (vtune - 0.6) + 40e6 * (vtune - 0.6) ** 2
    found = tune_for(curve, 4.815e9, 0.3, 0.9)
    assert curve(found) == pytest.approx(4.815e9, abs=1.0)
    falling = lambda vtune: 4.8e9 - 150e6 * (vtune - 0.6)
    assert tune_for(falling, 4.815e9, 0.3, 0.9) == pytest.approx(0.5, abs=1e-9)
    assert tune_for(curve, 5.2e9, 0.3, 0.9) is None


def test_settling_ratio_scales_every_band_of_the_mode():
    early = osc.osc_job("hi", 16, fit.SETTLED_TUNE)["name"]
    late = fit.settled_job("hi", 16)["name"]
    assert early != late
    runs = {early: {"freq_ghz": 7.680}, late: {"freq_ghz": 7.664}}
    ratio = fit.settling_ratio(runs, "hi", 16)
    assert ratio == pytest.approx(7.664 / 7.680)
    table = fit.scaled({16: quadratic(7.68e9, 3e8, 0), 17: quadratic(7.6e9, 3e8, 0)}, ratio)
    assert table[16][1][1] == pytest.approx(7.664e9)
    assert table[17][1][1] == pytest.approx(7.6e9 * ratio)
    assert table[17][1][2] == 0.8


def test_settling_ratio_needs_both_runs():
    early = osc.osc_job("lo", 12, fit.SETTLED_TUNE)["name"]
    with pytest.raises(KeyError):
        fit.settling_ratio({early: {"freq_ghz": 4.8}}, "lo", 12)
    late = fit.settled_job("lo", 12)["name"]
    with pytest.raises(SimulationError):
        fit.settling_ratio({early: {"freq_ghz": 4.8}, late: {"amp_diff": 0.8}}, "lo", 12)


def window_results(mode, thresholds, step, span, wide=None):
    """Printed figures of every carry run: bands step down by step, each spans span (Hz) between
    the thresholds, and the carry into wide steps by twice as much."""
    results = {}
    frequency = 5e9
    for code in range(32):
        if code:
            frequency -= 2 * step if code == wide else step
        for vtune in thresholds:
            share = (vtune - thresholds[0]) / (thresholds[1] - thresholds[0])
            name = osc.osc_job(mode, code, vtune)["name"]
            results[name] = {"freq_ghz": (frequency + span * share) / 1e9, "amp_diff": 0.8}
    return results


def test_window_overlap_of_even_steps():
    thresholds = (0.41, 0.77)
    results = window_results("lo", thresholds, 20e6, 30e6)
    share, upper, lower = osc.window_overlap(results, "lo", thresholds)
    assert share == pytest.approx(50.0)
    assert lower == upper + 1


def test_window_overlap_finds_the_wide_carry():
    thresholds = (0.41, 0.77)
    results = window_results("hi", thresholds, 20e6, 30e6, wide=16)
    share, upper, lower = osc.window_overlap(results, "hi", thresholds)
    assert share == pytest.approx(-25.0)
    assert (upper, lower) == (15, 16)


def test_window_overlap_needs_every_carry():
    thresholds = (0.41, 0.77)
    results = window_results("lo", thresholds, 20e6, 30e6)
    del results[osc.osc_job("lo", 27, 0.77)["name"]]
    with pytest.raises(KeyError):
        osc.window_overlap(results, "lo", thresholds)


def test_window_jobs_cover_both_sides_of_every_carry():
    jobs = osc.window_jobs("lo", (0.41, 0.77))
    codes = {job["params"]["b0"] + 2 * job["params"]["b1"] + 4 * job["params"]["b2"]
             + 8 * job["params"]["b3"] + 16 * job["params"]["b4"] for job in jobs}
    assert codes == {3, 4, 7, 8, 11, 12, 15, 16, 19, 20, 23, 24, 27, 28}
    assert len(jobs) == 28


def test_startup_check_names_a_run_still_growing(monkeypatch, tmp_path):
    def measure(workdir, jobs, count=None):
        results = {job["name"]: started(4.95 if job["params"]["mode"] == 0 else 7.7, 0.7) for job in jobs}
        results["startup_hi_0_2"] = started(7.7, 0.7, 0.6)
        return results

    monkeypatch.setattr(osc, "measure", measure)
    found, wrong = osc.startup_check(tmp_path)
    assert wrong == ["startup_hi_0_2"]
    assert found["startup_hi_0_2_growth"] == pytest.approx(1 / 6)
    assert found["startup_lo_0_1_growth"] == pytest.approx(0.0)
