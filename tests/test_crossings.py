import math

import pytest

from sim import crossings, spice
from sim.crossings import Block, Row


@pytest.fixture
def corner_at(monkeypatch):
    def set_corner(name):
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
        monkeypatch.setenv("CORNER", name)
    return set_corner


# corners

def test_crossings_are_the_four_the_ranges_allow(corner_at):
    expected = {"slow_cold": ("ss", -40, 1.14, "wcs", 10),
                "fast_hot": ("ff", 125, 1.14, "bcs", 12),
                "slow_low_rc": ("ss", 125, 1.14, "bcs", 12),
                "fast_high_rc": ("ff", -40, 1.26, "wcs", 10)}
    for name, (process, temp, vdd, passives, coil_q) in expected.items():
        corner_at(name)
        entry = spice.corner()
        assert (entry["process"], entry["temp"], entry["vdd"]) == (process, temp, vdd)
        assert entry["res"] == entry["cap"] == passives
        assert entry["params"]["coil_q"] == coil_q


def test_crossing_header_names_its_models(corner_at):
    corner_at("fast_hot")
    text = spice.header_text()
    assert "mos_ff" in text and "res_bcs" in text and "cap_bcs" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param coil_q=12" in text


def test_signoff_corners_still_come_from_the_limits(corner_at):
    corner_at("slow")
    entry = spice.corner()
    assert (entry["process"], entry["temp"], entry["res"]) == ("ss", 125, "wcs")


def test_unknown_corner_still_fails(corner_at):
    corner_at("slow_warm")
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_a_crossing_may_not_reuse_a_signoff_name(monkeypatch, tmp_path):
    table = tmp_path / "crossings.toml"
    table.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = -40\n')
    monkeypatch.setattr(spice, "CROSSINGS", table)
    with pytest.raises(spice.SimulationError):
        spice.crossings()


# judging

def test_within_known_answers():
    assert crossings.within(4.65, high=4.70)
    assert not crossings.within(4.75, high=4.70)
    assert crossings.within(4.95, low=4.90)
    assert not crossings.within(4.85, low=4.90)
    assert crossings.within(400, low=400)
    assert not crossings.within(-1, low=0, high=3)
    assert not crossings.within(6, low=0, high=3)


def test_within_refuses_a_missing_or_garbled_figure():
    for value in (None, math.nan, math.inf, "4.8"):
        with pytest.raises(crossings.CrossingError):
            crossings.within(value, high=4.70)


def test_within_refuses_swapped_or_missing_bounds():
    with pytest.raises(crossings.CrossingError):
        crossings.within(1.0, low=3, high=0)
    with pytest.raises(crossings.CrossingError):
        crossings.within(1.0)


def test_spread_in_either_order():
    assert crossings.spread([1.2, 0.9, 1.5]) == (0.9, 1.5)
    assert crossings.spread([1.5, 1.2, 0.9]) == (0.9, 1.5)


def test_spread_needs_every_corner():
    with pytest.raises(crossings.CrossingError):
        crossings.spread([1.2, None, 1.5])
    with pytest.raises(crossings.CrossingError):
        crossings.spread([])


def test_outside_the_range():
    assert not crossings.outside(1.0, (0.9, 1.5))
    assert crossings.outside(1.6, (0.9, 1.5))
    assert crossings.outside(0.8, (0.9, 1.5))
    assert not crossings.outside(1.6, (0.9, 1.5), share=0.1)


# verdicts

BLOCK = Block("Test", "cell", "bench", None, (
    Row("fmin", "Bottom", high=4.70),
    Row("overlap", "Overlap", low=30),
    Row("duty", "Duty"),
))


def result(figures, errors=None):
    return {"figures": figures, "errors": errors or {}, "seconds": {"Test": 1.0}}


def test_a_block_inside_its_limits_works():
    assert crossings.block_verdict(BLOCK, result({"fmin": 4.6, "overlap": 45, "duty": 80})) == ("works", [])


def test_each_missed_limit_is_named():
    verdict, missed = crossings.block_verdict(BLOCK, result({"fmin": 4.75, "overlap": 25, "duty": 50}))
    assert verdict == "misses"
    assert missed == ["Bottom", "Overlap"]


def test_a_figure_not_measured_misses():
    verdict, missed = crossings.block_verdict(BLOCK, result({"fmin": 4.6, "overlap": 45}))
    assert verdict == "misses"
    assert missed == ["Duty not measured"]


def test_a_bench_that_stopped_fails():
    verdict, reasons = crossings.block_verdict(BLOCK, result({}, {"Test": "timed out"}))
    assert (verdict, reasons) == ("fails", ["timed out"])


def test_a_miss_is_bold_in_the_document():
    results = {name: result({"fmin": 4.6, "overlap": 45, "duty": 50}) for name in ("tt", "slow", "fast")}
    results["slow_cold"] = result({"fmin": 4.75, "overlap": 45, "duty": 50})
    text = "\n".join(crossings.block_section(BLOCK, results, ["slow_cold"]))
    assert "| Bottom | 4.7 or less | **4.750** |" in text
    assert "| Verdict | | misses |" in text


def test_a_block_not_run_is_marked_and_judged_by_nobody():
    results = {"slow_cold": {"figures": {"fmin": 4.75}, "errors": {}, "seconds": {}}}
    text = "\n".join(crossings.block_section(BLOCK, results, ["slow_cold", "fast_hot"]))
    assert "| Bottom | 4.7 or less | not run | not run |" in text
    assert "| Verdict | | not run | not run |" in text


def test_an_error_keeps_its_reason_on_one_line():
    error = spice.SimulationError(f"{spice.ROOT}/build/runs/x/pump_filter.sp (exit 0):\n"
                                  "Warning: singular matrix:  check node n1\n")
    assert crossings.error_text(error) == ("build/runs/x/pump_filter.sp (exit 0): "
                                           "Warning: singular matrix:  check node n1")
