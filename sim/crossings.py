"""Each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md."""

import argparse
import math
import os
import subprocess
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from sim import dividers, model, osc, pump, spice
from sim.modes import MODES

DOCUMENT = spice.ROOT / "doc" / "crossings.md"
SIGNOFF_CORNERS = ("tt", "slow", "fast")
STEPPING = ("gmin stepping failed",)

EDGES = {"bottom": (31, 0.3), "top": (0, 0.9)}

# the carry into bit 4, whose step is twice the mean step
OVERLAP_PAIR = (15, 16)


@dataclass(frozen=True)
class Row:
    figure: str
    label: str
    low: float = None
    high: float = None
    digits: int = 3
    kind: str = "number"

    @property
    def limited(self):
        return self.low is not None or self.high is not None


class CrossingError(ValueError):
    pass


# judging

def within(value, low=None, high=None):
    """True when value lies inside the given bounds."""
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"no finite figure to judge ({value!r})")
    if low is None and high is None:
        raise CrossingError("a limit needs a lower or an upper bound")
    if low is not None and high is not None and low > high:
        raise CrossingError(f"bounds {low} and {high} are swapped")
    return (low is None or value >= low) and (high is None or value <= high)


def spread(values):
    """Smallest and largest of the signoff corners' figures; every corner must give one."""
    values = list(values)
    if not values:
        raise CrossingError("no signoff corner gave the figure")
    for value in values:
        if value is None or not math.isfinite(value):
            raise CrossingError(f"a signoff corner gave no finite figure ({value!r})")
    return min(values), max(values)


def outside(value, band, share=0.0):
    """True when value lies outside band widened by share of its larger end."""
    low, high = band
    margin = share * max(abs(low), abs(high))
    return not within(value, low - margin, high + margin)


# benches

def oscillator_jobs():
    jobs = []
    for mode in osc.MODES:
        jobs += [osc.osc_job(mode, code, vtune) for code, vtune in EDGES.values()]
        jobs += [osc.startup_job(mode, code, kick) for code in osc.STARTUP_CODES for kick in (1, 2)]
        jobs += [osc.tank_job(mode, code) for code in osc.SELECTION_CODES]
    return jobs


def oscillator(folder, found):
    """Band edges, mode selection and start-up."""
    results = osc.measure(folder, oscillator_jobs(), count=1)
    figures = {}
    for mode in osc.MODES:
        edges, swings = {}, []
        for side, (code, vtune) in EDGES.items():
            name = osc.osc_job(mode, code, vtune)["name"]
            edges[side] = osc.checked(results[name], name, "freq_ghz")
            swings.append(osc.checked(results[name], name, "amp_diff"))
        figures[f"{mode}_fmin_ghz"] = edges["bottom"]
        figures[f"{mode}_fmax_ghz"] = edges["top"]
        figures[f"{mode}_edge_swing_v"] = min(swings)
        figures[f"{mode}_mode_sel_db"] = osc.selection(results, mode)[0]
        runs = [osc.startup_job(mode, code, kick)["name"] for code in osc.STARTUP_CODES for kick in (1, 2)]
        figures[f"{mode}_startup_ok"] = float(all(osc.startup_ok(results[n], mode, n) for n in runs))
    return figures


def band_overlap(folder, found):
    """Overlap of the pair at the carry into bit 4 in both modes."""
    jobs = [osc.osc_job(mode, code, vtune) for mode in osc.MODES for code in OVERLAP_PAIR
            for vtune in osc.TUNE]
    results = osc.measure(folder, jobs, count=1)
    return {f"{mode}_overlap_pct": osc.overlap(osc.band_table(results, mode, codes=OVERLAP_PAIR),
                                                (OVERLAP_PAIR,))[0] for mode in osc.MODES}


def divider_chain(folder, found):
    """Chain at each mode's target, and at this corner's measured top plus 5 %."""
    missing = [mode for mode in MODES if f"{mode}_fmax_ghz" not in found]
    if missing:
        raise CrossingError(f"the divider chain needs the oscillator's top in {', '.join(missing)}")
    tops = {mode: 1e9 * found[f"{mode}_fmax_ghz"] for mode in MODES}
    figures = dividers.figures(folder, tops_hz=tops, count=1)
    figures["chain_ok"] = float(all(figures[key] for key in
                                    ("div_a_ok", "div_b_ok", "c2c_ok", "div58_ok",
                                     "lo_top_chain_ok", "hi_top_chain_ok")))
    return figures


SOURCE_STEPPING_ONLY = " gminsteps=0"


def detector_and_pump(folder, found):
    """benches/pfd_cp.sp once, without mismatch, with the includes that signoff would add."""
    lines = (spice.ROOT / "benches" / "pfd_cp.sp").read_text().split("\n", 1)
    deck = folder.with_name(folder.name + "_deck") / "pfd_cp.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    # Source stepping alone finds no operating point at slow_cold, where gmin stepping does, so
    # this copy of the deck lets ngspice fall back to gmin stepping. The signoff corners keep the
    # deck's faster setting.
    body = lines[1]
    if SOURCE_STEPPING_ONLY not in body:
        raise CrossingError(f"benches/pfd_cp.sp no longer sets {SOURCE_STEPPING_ONLY!r}")
    body = body.replace(SOURCE_STEPPING_ONLY, "")
    deck.write_text(lines[0] + "\n.include header.spice\n.include cells.spice\n.include params.spice\n"
                    + body)
    # The deck's title holds the word "error", which the runner takes for a failure when ngspice
    # echoes it as the circuit's name.
    printed = spice.run(deck, folder, may_fail=STEPPING + ("circuit: static phase error",))
    return required(printed, ("static_phase_error_ps", "wide_in_lock"), "pfd_cp")


def pump_currents(folder, found):
    figures = {}
    for tune, (up, down) in pump.currents(folder).items():
        figures[f"pump_up_ua_{tune}mv"] = up
        figures[f"pump_dn_ua_{tune}mv"] = down
    figures["pump_worst_mismatch_pct"] = pump.worst_mismatch_pct(
        (figures[f"pump_up_ua_{t}mv"], figures[f"pump_dn_ua_{t}mv"]) for t in pump.TUNE_MV)
    return figures


def filter_values(folder, found):
    return pump.filter_figures(folder)


def reference_receiver(folder, found):
    printed = spice.run("refbuf.sp", folder, may_fail=STEPPING)
    return required(printed, ("refbuf_duty_pct", "refbuf_delay_ps", "refbuf_power_uw"), "refbuf")


def window_monitor(folder, found):
    return model.vtmon_figures(folder, may_fail=STEPPING)


def bias_start(folder, found):
    """Start-up from the supply ramp in the high mode, whose currents are the larger."""
    printed = spice.run("bias_start.sp", folder, params={"mode": 1}, may_fail=STEPPING)
    return required(printed, ("start_us", "core_sink_ua", "divider_source_ua", "pump_reference_ua",
                              "bias_power_uw"), "bias_start")


def required(printed, names, bench):
    missing = [name for name in names if name not in printed]
    if missing:
        raise CrossingError(f"{bench} printed no {', '.join(missing)}")
    return {name: printed[name] for name in names}


@dataclass(frozen=True)
class Block:
    name: str
    cells: str
    bench: str
    measure: object
    rows: tuple
    at_signoff: bool = False


YES = "yes"
BLOCKS = (
    Block("Oscillator", "vco_core, coils, bank",
          "`osc.sp` at code 31 and 0.3 V and at code 0 and 0.9 V, `startup.sp` at codes 0 and 31 from "
          "either coil, `tank_z.sp` at codes 0, 16 and 31",
          oscillator, (
              Row("lo_fmin_ghz", "Low-mode bottom (GHz)", high=4.70),
              Row("lo_fmax_ghz", "Low-mode top (GHz)", low=4.90),
              Row("hi_fmin_ghz", "High-mode bottom (GHz)", high=7.52),
              Row("hi_fmax_ghz", "High-mode top (GHz)", low=7.84),
              Row("lo_mode_sel_db", "Mode selection, low (dB)", low=6, digits=1),
              Row("hi_mode_sel_db", "Mode selection, high (dB)", low=6, digits=1),
              Row("lo_startup_ok", "Start-up in the low mode", low=1, kind=YES),
              Row("hi_startup_ok", "Start-up in the high mode", low=1, kind=YES),
              Row("lo_edge_swing_v", "Smaller swing of the low-mode edges (V)", low=osc.MIN_SWING),
              Row("hi_edge_swing_v", "Smaller swing of the high-mode edges (V)", low=osc.MIN_SWING),
          )),
    Block("Dividers and output buffer", "div2_cml_a, div2_cml, cml2cmos, div58, outbuf",
          "`div2.sp` at each mode's target and at the measured top plus 5 %, `div58.sp` from four "
          "start states",
          divider_chain, (
              Row("chain_ok", "Every stage divides, at target and top", low=1, kind=YES),
              Row("div58_start_ok", "Divider by 5 or 8 leaves its start states", low=1, kind=YES),
              Row("hi_top_input_ghz", "High-mode top plus 5 % (GHz)"),
              Row("out_swing_mvppd", "Output swing, worse mode (mVppd)", low=400, digits=0),
              Row("out_duty_err_pct", "Output duty error, worse mode (%)", high=3, digits=2),
          )),
    Block("Pump currents", "cp, bias", "`pump_currents.sp` at code 28", pump_currents, (
        Row("pump_up_ua_600mv", "Up current at 0.6 V (uA)", digits=1),
        Row("pump_dn_ua_600mv", "Down current at 0.6 V (uA)", digits=1),
        Row("pump_worst_mismatch_pct", "Worst mismatch over 0.35 to 0.85 V (%)", digits=2),
    ), at_signoff=True),
    Block("Loop filter", "lpf, vmid", "`pump_filter.sp`", filter_values, (
        Row("filter_r_kohm", "R (kohm)", digits=2),
        Row("filter_c1_pf", "C1 (pF)", digits=1),
        Row("filter_c2_pf", "C2 (pF)", digits=2),
        Row("filter_zero_mhz", "Zero (MHz)"),
        Row("filter_pole_mhz", "Third pole (MHz)", digits=2),
    ), at_signoff=True),
    Block("Reference receiver", "refbuf", "`refbuf.sp`", reference_receiver, (
        Row("refbuf_duty_pct", "Duty cycle (%)", digits=1),
        Row("refbuf_delay_ps", "Delay (ps)", digits=0),
        Row("refbuf_power_uw", "Power (uW)", digits=1),
    ), at_signoff=True),
    Block("Window monitor", "vtmon, vmid, lpf", "`vtmon_dc.sp`", window_monitor, (
        Row("vtmon_lo_v", "Low threshold (V)"),
        Row("vtmon_hi_v", "High threshold (V)"),
        Row("vmid_v", "vmid (V)"),
    ), at_signoff=True),
    Block("Bias", "bias", "`bias_start.sp` in the high mode", bias_start, (
        Row("start_us", "Start, 90 % of the divider current (us)"),
        Row("core_sink_ua", "Core reference (uA)", digits=1),
        Row("divider_source_ua", "Divider reference (uA)", digits=1),
        Row("pump_reference_ua", "Pump reference (uA)", digits=1),
        Row("bias_power_uw", "Power (uW)", digits=0),
    ), at_signoff=True),
    Block("Detector and pump", "refbuf, pfd, cp, lpf, bias",
          "`pfd_cp.sp` once, without mismatch", detector_and_pump, (
              Row("static_phase_error_ps", "Static phase error (ps)", high=30, digits=1),
              Row("wide_in_lock", "Wide flag in lock", high=0, kind="flag"),
          )),
    Block("Band overlap", "vco_core, coils, bank",
          "`osc.sp` at codes 15 and 16 over 0.3, 0.6 and 0.9 V", band_overlap, (
              Row("lo_overlap_pct", "Overlap of bands 15 and 16, low (% of a step)", low=30, digits=1),
              Row("hi_overlap_pct", "Overlap of bands 15 and 16, high (% of a step)", low=30, digits=1),
          )),
)

# A figure further than this share outside the signoff corners' range is marked.
MARK_SHARE = 0.0


# running

def run_corner(name, blocks, result=None):
    """The given blocks' benches at one corner, added to result: figures, or the error that
    stopped a bench."""
    os.environ["CORNER"] = name
    base = spice.workdir() / "crossings"
    result = result or {"figures": {}, "errors": {}, "seconds": {}}
    found, errors, seconds = result["figures"], result["errors"], result["seconds"]
    for block in blocks:
        start = spice.cpu_seconds()
        print(f"{name}: {block.name}", flush=True)
        try:
            found.update(block.measure(base / block.measure.__name__, found))
        except Exception as error:
            traceback.print_exc()
            errors[block.name] = error_text(error)
        seconds[block.name] = spice.cpu_seconds() - start
    return result


def error_text(error):
    """The error on one line, with paths inside the project made relative to it."""
    text = " ".join(line.strip() for line in str(error).strip().splitlines() if line.strip())
    return text.replace(f"{spice.ROOT}/", "")[:300]


def ran(results, name, block):
    return name in results and block.name in results[name]["seconds"]


def block_verdict(block, result):
    """works, or misses with the rows missed, or fails with its error."""
    if block.name in result["errors"]:
        return "fails", [result["errors"][block.name]]
    missed = []
    for row in block.rows:
        value = result["figures"].get(row.figure)
        if value is None:
            missed.append(f"{row.label} not measured")
        elif row.limited and not within(value, row.low, row.high):
            missed.append(row.label)
    return ("misses", missed) if missed else ("works", [])


# document

def shown(row, value):
    if value is None:
        return "none"
    if row.kind == YES:
        return "yes" if value >= 1 else "**no**"
    if row.kind == "flag":
        return "never" if value == 0 else "**raised**"
    return f"{value:.{row.digits}f}"


def limit_text(row):
    if row.kind == YES:
        return "every run"
    if row.kind == "flag":
        return "never"
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f"{row.low:g} or more" if row.low is not None else f"{row.high:g} or less"


def crossing_table(crossings):
    lines = ["| Corner | Transistors | Supply (V) | Temperature (C) | R and C | Coil Q |",
             "|---|---|---|---|---|---|"]
    for name, entry in crossings.items():
        lines.append(f"| `{name}` | {entry['process']} | {entry['vdd']:g} | {entry['temp']:g} "
                     f"| {entry['res']} | {entry['params']['coil_q']:g} |")
    return lines


def block_section(block, results, crossing_names):
    lines = [f"## {block.name}", "",
             f"Cells {block.cells}. Bench: {block.bench}.", ""]
    head = "| Figure | " + ("tt, slow, fast" if block.at_signoff else "Limit") + " | "
    lines += [head + " | ".join(f"`{n}`" for n in crossing_names) + " |",
              "|---|---|" + "---|" * len(crossing_names)]
    for row in block.rows:
        if row.limited:
            compared = limit_text(row) + (" (project)" if row.figure.endswith("_swing_v")
                                          or row.figure in ("chain_ok", "div58_start_ok") else "")
            band = None
        elif block.at_signoff:
            try:
                band = spread(results[c]["figures"].get(row.figure) if ran(results, c, block) else None
                              for c in SIGNOFF_CORNERS)
                compared = f"{shown(row, band[0])} to {shown(row, band[1])}"
            except CrossingError:
                band, compared = None, "not measured"
        else:
            band, compared = None, ""
        cells = []
        for name in crossing_names:
            if not ran(results, name, block):
                cells.append("not run")
                continue
            value = results[name]["figures"].get(row.figure)
            text = shown(row, value)
            if value is not None and row.limited and not within(value, row.low, row.high):
                text = f"**{text}**"
            elif value is not None and band is not None and outside(value, band, MARK_SHARE):
                text = f"_{text}_"
            cells.append(text)
        lines.append(f"| {row.label} | {compared} | " + " | ".join(cells) + " |")
    verdicts = [block_verdict(block, results[name]) if ran(results, name, block) else ("not run", [])
                for name in crossing_names]
    lines.append("| Verdict | | " + " | ".join(v for v, _ in verdicts) + " |")
    notes = [f"At `{name}` the block {verdict}: {'; '.join(reasons)}."
             for name, (verdict, reasons) in zip(crossing_names, verdicts) if reasons]
    if notes:
        lines += [""] + notes
    return lines + [""]


def document(results, crossings, commit, seconds):
    names = list(crossings)
    lines = ["<!-- Generated by `make crossings` (sim/crossings.py). Do not edit. -->", "",
             "# Crossings", "",
             "The signoff corners pair slow transistors with hot, low supply and high R and C, and fast "
             "transistors with cold, high supply and low R and C. The specification's ranges also allow "
             "the crossings below, so each block's shortest bench was run once at each of them, outside "
             "signoff. The passives crossings keep their transistor corner's supply and temperature "
             "(`sim/crossings.toml`).", ""]
    lines += crossing_table(crossings)
    lines += ["",
              f"Every figure is from the schematic, simulated in ngspice by one run of `make crossings` on "
              f"commit {commit} on one worker, which took {seconds / 60:.0f} CPU minutes. "
              "A figure in bold misses its limit. Blocks without a limit are compared with the same bench "
              "at the signoff corners in the same run, and a figure outside that range is in italics. The "
              "limits are the specification's unless they say project.", ""]
    for block in BLOCKS:
        lines += block_section(block, results, names)
    times = ["| Block | " + " | ".join(f"`{n}`" for n in names) + " |",
             "|---|" + "---|" * len(names)]
    for block in BLOCKS:
        times.append(f"| {block.name} | " + " | ".join(
            f"{results[n]['seconds'][block.name] / 60:.1f}" if ran(results, n, block) else "not run"
            for n in names) + " |")
    lines += ["## Run time", "", "CPU minutes of each bench at each crossing:", ""] + times + [""]
    return "\n".join(lines)


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError("the run needs the commit it was made on")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sim.crossings")
    parser.add_argument("--output", type=Path, default=DOCUMENT)
    options = parser.parse_args(argv[1:])
    crossings = spice.crossings()
    commit = commit_name()
    start = spice.cpu_seconds()
    results = {}

    # The detector bench takes as long as the rest together, so it runs last, and the document
    # is written after each step, so an interrupted run leaves its figures.
    last = [b for b in BLOCKS if b.measure is detector_and_pump]
    runs = [(name, [b for b in BLOCKS if b not in last]) for name in crossings]
    runs += [(name, [b for b in BLOCKS if b.at_signoff]) for name in SIGNOFF_CORNERS]
    runs += [(name, last) for name in crossings]
    for name, blocks in runs:
        results[name] = run_corner(name, blocks, results.get(name))
        seconds = spice.cpu_seconds() - start
        options.output.write_text(document(results, crossings, commit, seconds))
    print(f"written {options.output}, {seconds / 60:.1f} CPU minutes")
    failed = [(name, block.name, *block_verdict(block, results[name]))
              for name in crossings for block in BLOCKS if ran(results, name, block)]
    failed = [entry for entry in failed if entry[2] != "works"]
    for name, block, verdict, reasons in failed:
        print(f"{name}: {block} {verdict}: {'; '.join(reasons)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
