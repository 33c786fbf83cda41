"""Flow bench: the loop's logic through the stock OpenROAD flow, with figures read from its reports."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from sim import spice

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")

NUMBER = spice.NUMBER
DESIGN_NAME = re.compile(r"^export\s+DESIGN_NAME\s*:?=\s*(\w+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class FlowError(RuntimeError):
    pass


def workdir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def design_name(text):
    """The top module that the flow's configuration names, which also names its report folders."""
    names = [found.group(1) for found in map(DESIGN_NAME.match, text.splitlines()) if found]
    if len(names) != 1:
        raise FlowError(f"the flow's configuration sets DESIGN_NAME {len(names)} times, not once")
    return names[0]


def stage_files(work):
    if not CONFIG.is_file():
        raise FlowError(f"no flow configuration at {CONFIG}")
    stage = ("ihp-sg13g2", design_name(CONFIG.read_text()), "base")
    reports = work.joinpath("reports", *stage)
    logs = work.joinpath("logs", *stage)
    return {
        "drc": reports / "5_route_drc.rpt",
        "route_log": logs / "5_2_route.log",
        "antenna": reports / "drt_antennas.log",
        "corners": reports / "6_corners.rpt",
    }


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


# routing and antenna

def parse_drc_report(text):
    """Violations listed in the detailed router's final DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def parse_route_log(text):
    """The router's last count of violations, from a run that finished."""
    if not any(ROUTE_DONE.search(line) for line in text.splitlines()):
        raise FlowError("the detailed route log does not show a finished routing")
    counts = [int(found.group(1)) for found in map(ROUTE_COUNT.search, text.splitlines()) if found]
    if not counts:
        raise FlowError("the detailed route log gives no count of violations")
    return counts[-1]


def parse_antenna_log(text):
    """Net and pin violations of the antenna check that follows detailed routing."""
    lines = text.splitlines()
    done = [index for index, line in enumerate(lines) if ROUTE_DONE.search(line)]
    if not done:
        raise FlowError("the detailed route log does not show a finished routing")
    nets = [int(found.group(1)) for found in map(ANTENNA_NETS.search, lines[done[-1]:]) if found]
    pins = [int(found.group(1)) for found in map(ANTENNA_PINS.search, lines[done[-1]:]) if found]
    if not nets or not pins:
        raise FlowError("the detailed route log shows no antenna check after routing")
    return nets[-1], pins[-1]


# corners report

SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER}|INF|-INF)$")
POWER_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})"
                       rf"\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?$")
POWER_HEADER = (re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
                re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$"),
                re.compile(rf"^(?:{NUMBER}%\s*){{3}}$"))
SLACK_HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
CELLS = re.compile(r"^cells (\d+)$")
AREA = re.compile(rf"^cell area ({NUMBER}) um2$")


def parse_corners(text):
    """Worst setup and hold slack (ns) and total power (W) at each corner, and the cell area."""
    corners, corner, section = {}, None, None
    cells = area = None
    for line in text.splitlines():
        line = line.strip()
        if not line or RULE.match(line):
            continue
        if line.startswith("corner "):
            corner = line.split(maxsplit=1)[1]
            if corner in corners:
                raise FlowError(f"corner {corner} appears twice in the corners report")
            corners[corner] = {"setup": [], "hold": [], "power": None}
            section = None
        elif line in ("setup", "hold", "power") and corner:
            section = line
        elif section in ("setup", "hold") and SLACK_HEADER.match(line):
            continue
        elif section in ("setup", "hold") and SLACK_ROW.match(line):
            value = SLACK_ROW.match(line).group(2)
            if value not in ("INF", "-INF"):
                corners[corner][section].append(float(value))
            elif value == "-INF":
                raise FlowError(f"corner {corner}: {section} slack of {line.split()[0]} is -INF")
        elif section == "power" and any(header.match(line) for header in POWER_HEADER):
            continue
        elif section == "power" and POWER_ROW.match(line):
            found = POWER_ROW.match(line)
            if found.group(1) == "Total":
                corners[corner]["power"] = float(found.group(5))
        elif CELLS.match(line) and cells is None:
            cells = int(CELLS.match(line).group(1))
            section = None
        elif AREA.match(line) and area is None:
            area = float(AREA.match(line).group(1))
            section = None
        else:
            raise FlowError(f"unparsed line in the corners report: {line!r}")

    figures = {}
    for name in CORNERS:
        if name not in corners:
            raise FlowError(f"the corners report has no corner {name}")
        for check in ("setup", "hold"):
            if not corners[name][check]:
                raise FlowError(f"the corners report gives no {check} slack at {name}")
            figures[f"{name}_{check}_slack_ns"] = min(corners[name][check])
        if corners[name]["power"] is None:
            raise FlowError(f"the corners report gives no total power at {name}")
        figures[f"{name}_power_mw"] = corners[name]["power"] * 1e3
    if area is None or not cells:
        raise FlowError("the corners report gives no cell area")
    figures["cells"] = cells
    figures["cell_area_um2"] = area
    return figures


def read_figures(work):
    files = stage_files(work)
    listed = parse_drc_report(read(files["drc"]))
    route_log = read(files["route_log"])
    counted = parse_route_log(route_log)
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations but the router counted {counted}")
    read(files["antenna"])
    nets, pins = parse_antenna_log(route_log)
    if pins and not nets:
        raise FlowError(f"the antenna check found {pins} pin violations on no net")
    figures = {"route_violations": counted, "antenna_violations": nets}
    figures.update(parse_corners(read(files["corners"])))
    return figures


# running

def run_flow(work):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work.parent.mkdir(parents=True, exist_ok=True)
    log = work.parent / "flow.log"
    started = time.monotonic()
    before = os.times()
    try:
        with open(log, "w") as stream:
            done = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                  env={**os.environ, "FLOW_WORK": str(work)}, timeout=spice.HANG_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the flow did not finish within {spice.HANG_S} s") from error
    after = os.times()
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow stopped with exit {done.returncode} (log {log}):\n" + "\n".join(tail))
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return time.monotonic() - started, cpu


ORDER = ("route_violations", "antenna_violations", "slow_setup_slack_ns", "slow_hold_slack_ns",
         "fast_setup_slack_ns", "fast_hold_slack_ns", "cell_area_um2", "cells", "slow_power_mw",
         "fast_power_mw")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sim.flow", description=__doc__)
    parser.add_argument("--reports", metavar="WORK", help="read the reports of an earlier run in WORK")
    options = parser.parse_args(argv)
    try:
        if options.reports:
            work, timing = Path(options.reports), None
        else:
            # The flow runs beside the loop runs, which signoff starts at the same time at a
            # raised priority, so it takes that priority too rather than wait behind them.
            spice.hurry(10)
            work = workdir()
            timing = run_flow(work)
        figures = read_figures(work)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if timing:
        print(f"note: flow wall {timing[0]:.0f} s, cpu {timing[1]:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
