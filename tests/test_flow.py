import re
from pathlib import Path

import pytest

from sim import flow

CASES = Path(__file__).parent / "cases"


def make_work(tmp_path, drc="", route=None, corners=None, antenna=""):
    files = flow.stage_files(tmp_path)
    for path in files.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    files["drc"].write_text(drc)
    files["route_log"].write_text((CASES / "flow_route.log").read_text() if route is None else route)
    files["antenna"].write_text(antenna)
    files["corners"].write_text((CASES / "flow_corners.rpt").read_text() if corners is None else corners)
    return files


def test_corners_report_is_read():
    figures = flow.parse_corners((CASES / "flow_corners.rpt").read_text())
    assert figures["slow_setup_slack_ns"] == pytest.approx(0.2826)
    assert figures["slow_hold_slack_ns"] == pytest.approx(0.3046)
    assert figures["fast_setup_slack_ns"] == pytest.approx(1.3022)
    assert figures["fast_hold_slack_ns"] == pytest.approx(0.0957)
    assert figures["slow_power_mw"] == pytest.approx(4.3278)
    assert figures["fast_power_mw"] == pytest.approx(6.6504)
    assert figures["cells"] == 4070
    assert figures["cell_area_um2"] == pytest.approx(53327.0)


def replace_row(text, name, old, new):
    changed, count = re.subn(rf"^{name}\s+{re.escape(old)}$", f"{name}    {new}", text, flags=re.M)
    assert count == 1
    return changed


def test_negative_slack_is_kept():
    text = replace_row((CASES / "flow_corners.rpt").read_text(), "clk", "0.0957", "-0.1200")
    assert flow.parse_corners(text)["fast_hold_slack_ns"] == pytest.approx(-0.12)


def test_unconstrained_group_is_skipped():
    text = replace_row((CASES / "flow_corners.rpt").read_text(), "fb", "1.2635", "INF")
    assert flow.parse_corners(text)["slow_setup_slack_ns"] == pytest.approx(0.2826)


@pytest.mark.parametrize("old, new, message", [
    ("corner fast", "corner typical", "no corner fast"),
    ("cell area 53327.0 um2", "", "no cell area"),
    ("Total                5.1526e-03 1.4960e-03 1.8475e-06 6.6504e-03 100.0%", "", "no total power at fast"),
    ("clk                                     0.3046", "clk                                     -INF", "-INF"),
    ("asynchronous                            0.7330", "Error: STA-1234 no such scene", "unparsed"),
    ("cells 4070", "cells 4070\nwarning: unexpected", "unparsed"),
])
def test_incomplete_corners_report_fails(old, new, message):
    text = (CASES / "flow_corners.rpt").read_text()
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_corners(text.replace(old, new))


def test_corner_without_slack_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    start = text.index("corner fast")
    hold = text.index("hold", start)
    with pytest.raises(flow.FlowError, match="no setup slack at fast"):
        flow.parse_corners(text[:text.index("setup", start) + len("setup\n")] + text[hold:])


def test_drc_report_is_counted():
    assert flow.parse_drc_report((CASES / "flow_drc.rpt").read_text()) == 1
    assert flow.parse_drc_report("") == 0


def test_route_log_is_read():
    text = (CASES / "flow_route.log").read_text()
    assert flow.parse_route_log(text) == 0
    assert flow.parse_antenna_log(text) == (0, 0)


@pytest.mark.parametrize("drop, message", [
    ("[INFO DRT-0198] Complete detail routing.", "finished routing"),
    ("Number of violations", "no count of violations"),
])
def test_unfinished_route_log_fails(drop, message):
    text = "\n".join(line for line in (CASES / "flow_route.log").read_text().splitlines()
                     if drop not in line)
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_route_log(text)


def test_antenna_count_comes_after_routing():
    text = (CASES / "flow_route.log").read_text()
    routed, after = text.split("[INFO DRT-0198] Complete detail routing.")
    after = "\n".join(line for line in after.splitlines() if "ANT-000" not in line)
    with pytest.raises(flow.FlowError, match="no antenna check after routing"):
        flow.parse_antenna_log(routed + "[INFO DRT-0198] Complete detail routing." + after)
    violating = text.replace("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign",
                             "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\nDesign")
    assert flow.parse_antenna_log(violating) == (3, 4)


def test_figures_are_read_from_a_run(tmp_path):
    make_work(tmp_path)
    figures = flow.read_figures(tmp_path)
    assert figures["route_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["fast_hold_slack_ns"] == pytest.approx(0.0957)


def test_drc_report_and_router_must_agree(tmp_path):
    make_work(tmp_path, drc=(CASES / "flow_drc.rpt").read_text())
    with pytest.raises(flow.FlowError, match="lists 1 violations but the router counted 0"):
        flow.read_figures(tmp_path)


@pytest.mark.parametrize("name", ["drc", "route_log", "antenna", "corners"])
def test_missing_report_fails(tmp_path, name):
    files = make_work(tmp_path)
    files[name].unlink()
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.read_figures(tmp_path)


def test_missing_report_prints_no_figure(tmp_path, capsys):
    files = make_work(tmp_path)
    files["corners"].unlink()
    assert flow.main(["--reports", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "6_corners.rpt" in printed.err


def test_figures_are_printed(tmp_path, capsys):
    make_work(tmp_path)
    assert flow.main(["--reports", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["route_violations = 0", "antenna_violations = 0"]
    assert "fast_hold_slack_ns = 0.0957" in lines
    assert len(lines) == len(flow.ORDER)


def test_run_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "flow")


def test_reports_follow_the_configured_top():
    assert flow.design_name(flow.CONFIG.read_text()) == "pll_logic"
    files = flow.stage_files(Path("work"))
    assert files["corners"] == Path("work/reports/ihp-sg13g2/pll_logic/base/6_corners.rpt")
    assert files["route_log"] == Path("work/logs/ihp-sg13g2/pll_logic/base/5_2_route.log")


def test_design_name_is_read():
    text = "export PLATFORM = ihp-sg13g2\nexport DESIGN_NAME = top_a\n"
    assert flow.design_name(text) == "top_a"
    assert flow.design_name("export DESIGN_NAME := top_b\n") == "top_b"


@pytest.mark.parametrize("text", ["export PLATFORM = ihp-sg13g2\n", "# export DESIGN_NAME = top_a\n",
                                  "export DESIGN_NAME = top_a\nexport DESIGN_NAME = top_b\n",
                                  "export DESIGN_NAME =\n"])
def test_missing_or_repeated_design_name_fails(text):
    with pytest.raises(flow.FlowError, match="DESIGN_NAME"):
        flow.design_name(text)


def test_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "CONFIG", tmp_path / "config.mk")
    with pytest.raises(flow.FlowError, match="no flow configuration"):
        flow.stage_files(tmp_path)


def test_constraints_name_the_top_ports_and_divider():
    root = flow.ROOT
    design = flow.design_name(flow.CONFIG.read_text())
    source = (root / "rtl" / f"{design}.sv").read_text()
    constraints = (root / "flow" / f"{design}.sdc").read_text()
    ports = set(re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[[^]]+\]\s+)?(\w+)", source, flags=re.M))
    named = set()
    for group in re.findall(r"get_ports \{?([^]}]+)\}?\]", constraints):
        named.update(name.split("[")[0] for name in group.split())
    assert "ref_i" in ports and "clk_i" not in ports
    assert named and named <= ports
    generated = re.search(r"create_generated_clock -name clk -source \[get_ports ref_i\] -divide_by 2 "
                          r"\[get_pins (\w+)/X\]", constraints)
    assert generated and re.search(rf"sg13g2_buf_\d+ {generated.group(1)} \(", source)
