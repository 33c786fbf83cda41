"""Margins of the feedback loops inside the analog blocks, by double injection, and a kick of each."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from sim import spice
from sim.modes import bits

PUMP_CODES = (20, 63)
PUMP_TUNE_V = (0.32, 0.72)
# Every run is a few seconds, and the other benches run beside this one.
WORKERS = 2

# kick and its envelope windows
KICK_AT = 10e-9
KICK_WIDTH = 1e-9
KICK_EDGE = 100e-12
WINDOW = 50e-9
# Windows whose envelope has fallen under this share of the first one are noise, not decay.
ENVELOPE_FLOOR = 0.01
ENVELOPE_LEAST_V = 1e-4


@dataclass(frozen=True)
class Loop:
    """One feedback loop: its block's deck, and the node where the loop is opened.

    The devices in moved have the named pin on node moved to a new node, which is the loop's
    driver side where moved_side is "driver" and its load side otherwise."""
    deck: str
    cell: str
    node: str
    moved: tuple
    moved_side: str
    kick_fc: float
    cases: tuple
    positive: bool = False
    note: str = ""


def pump_cases(points=None):
    points = points or [(code, vtune) for code in PUMP_CODES for vtune in PUMP_TUNE_V]
    return tuple((f"code{code}_vtune{round(vtune * 100):03d}", {**bits(code, 6, "c"), "vtune": vtune})
                 for code, vtune in points)


def vmid_cases():
    return (("hold", bits(PUMP_CODES[0], 6, "c")),)


def bias_cases():
    load = {**bits(PUMP_CODES[0], 6, "c"), "vtune": 0.6}
    return (("low", {**load, "mode": 0}), ("high", {**load, "mode": 1}))


LOOPS = {
    # opened at the amplifier's output, so the Miller path across the replica leg stays on the load side
    "cp_replica": Loop("stability_cp.sp", "cp", "vbp",
                       (("XMA2", 0), ("XMA4", 0), ("XMA6", 0), ("XMA8", 0)), "driver", 15, pump_cases()),
    "cp_dump": Loop("stability_cp.sp", "cp", "dump", (("XMB5", 1), ("XLF2", 1)), "load", 15, pump_cases()),
    "vmid": Loop("stability_vmid.sp", "vmid", "vmid", (("XM1", 1),), "load", 200, vmid_cases()),
    "bias_reference": Loop("stability_bias.sp", "bias", "vs", (("XMA", 1),), "load", 1, bias_cases()),
    "bias_beta": Loop("stability_bias.sp", "bias", "gn", (("XMN2", 1),), "load", 1, bias_cases(),
                      positive=True,
                      note="positive feedback at DC with its loop gain under unity at every frequency, "
                           "so there is no unity crossing and no phase margin"),
}


# opening a loop in a copy of its block

def subckt_lines(text, cell):
    """Lines of one subcircuit, continuations joined, from .subckt to .ends."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = [index for index, line in enumerate(joined)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise spice.SimulationError(f"netlist holds {len(start)} subcircuits named {cell}")
    for index in range(start[0] + 1, len(joined)):
        if re.match(r"\s*\.ends\b", joined[index], re.IGNORECASE):
            return joined[start[0]:index + 1]
    raise spice.SimulationError(f"subcircuit {cell} has no .ends")


def opened(text, cell, node, moved, moved_side):
    """A copy of cell, named cell_open, with node split in two.

    The copy's last ports are the driver and the load side of the opening, less the one that
    is already a port of the cell."""
    if moved_side not in ("driver", "load"):
        raise ValueError(f"moved side must be driver or load, not {moved_side!r}")
    lines = subckt_lines(text, cell)
    ports = lines[0].split()[2:]
    split = f"{node}_open"
    driver, load = (split, node) if moved_side == "driver" else (node, split)
    if any(port.lower() == split.lower() for port in ports):
        raise spice.SimulationError(f"{cell} already has a port {split}")

    wanted = {device.lower(): pin for device, pin in moved}
    found = set()
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() in wanted:
            device = words[0].lower()
            pin = wanted[device]
            if device in found:
                raise spice.SimulationError(f"{cell} has {words[0]} twice")
            if len(words) <= pin + 1 or words[pin + 1].lower() != node.lower():
                raise spice.SimulationError(f"{words[0]} of {cell} does not have pin {pin} on {node}")
            words[pin + 1] = split
            found.add(device)
            line = " ".join(words)
        body.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise spice.SimulationError(f"{cell} has no device {', '.join(missing)}")

    extra = [side for side in (driver, load) if side.lower() not in (port.lower() for port in ports)]
    title = f".subckt {cell}_open " + " ".join(ports + extra)
    return "\n".join([title] + body + [f".ends {cell}_open"]) + "\n"


# reading the margins

def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the two injections' ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def from_injections(driver_v, load_v, source_i):
    """Loop gain from the voltage run's two sides and the current run's current through Vi.

    Vi runs from the driver side to the load side and the current is injected into the load
    side, so -i(Vi) flows into the driver side and 1 + i(Vi) into the load side."""
    voltage_ratio = -driver_v / load_v
    current_ratio = -source_i / (1 + source_i)
    return loop_gain(voltage_ratio, current_ratio)


def checked_response(frequency, gain):
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 8:
        raise spice.SimulationError("loop gain must be one record of at least 8 frequencies")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain))):
        raise spice.SimulationError("loop gain has non-finite values")
    if frequency[0] <= 0 or not numpy.all(numpy.diff(frequency) > 0):
        raise spice.SimulationError("loop gain frequencies must rise from above zero")
    if numpy.any(gain == 0):
        raise spice.SimulationError("loop gain is zero at some frequency")
    return frequency, gain


def crossing(x0, x1, y0, y1, level):
    """Where a straight line through (x0, y0) and (x1, y1) meets level."""
    return x0 + (x1 - x0) * (level - y0) / (y1 - y0)


def margins(frequency, gain, positive=False):
    """Unity frequency, phase margin and gain margin of a loop gain sampled in frequency.

    The phase is unwrapped from the lowest frequency. A negative-feedback loop must start
    with a phase within 90 degrees of zero and a gain above unity, and its phase margin is
    the least over every unity crossing. The gain margin is the least over every crossing of
    an odd multiple of 180 degrees. A positive loop (positive=True) must start near 180
    degrees and stay under unity everywhere, and counts its lowest frequency as a crossing."""
    frequency, gain = checked_response(frequency, gain)
    decibels = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * numpy.round(phase[0] / 360)
    logf = numpy.log10(frequency)
    found = {"peak_db": float(decibels.max()), "dc_db": float(decibels[0]), "dc_phase_deg": float(phase[0])}

    crossings = []
    if positive:
        if abs(phase[0]) < 90:
            raise spice.SimulationError(f"loop read as positive feedback starts at {phase[0]:.1f} degrees")
        if decibels.max() >= 0:
            raise spice.SimulationError(f"positive loop reaches {decibels.max():.2f} dB, over unity")
        crossings.append((frequency[0], -decibels[0]))
    else:
        if abs(phase[0]) >= 90:
            raise spice.SimulationError(f"loop starts at {phase[0]:.1f} degrees, positive feedback")
        if decibels[0] <= 0:
            raise spice.SimulationError(f"loop gain {decibels[0]:.2f} dB at {frequency[0]:.3g} Hz, no unity crossing")
        unity = []
        above = decibels > 0
        for index in numpy.nonzero(above[:-1] != above[1:])[0]:
            at = crossing(logf[index], logf[index + 1], decibels[index], decibels[index + 1], 0.0)
            angle = numpy.interp(at, logf[index:index + 2], phase[index:index + 2])
            unity.append((10 ** at, 180 + angle))
        if not unity:
            raise spice.SimulationError("loop gain never falls to unity")
        pm_hz, pm = min(unity, key=lambda pair: pair[1])
        found.update(unity_hz=float(unity[0][0]), pm_hz=float(pm_hz), pm_deg=float(pm), unity_count=len(unity))

    turns = numpy.floor((phase + 180) / 360)
    for index in numpy.nonzero(turns[:-1] != turns[1:])[0]:
        level = 360 * max(turns[index], turns[index + 1]) - 180
        at = crossing(logf[index], logf[index + 1], phase[index], phase[index + 1], level)
        loss = -numpy.interp(at, logf[index:index + 2], decibels[index:index + 2])
        crossings.append((10 ** at, loss))
    if crossings:
        gm_hz, gm = min(crossings, key=lambda pair: pair[1])
        found.update(gm_hz=float(gm_hz), gm_db=float(gm), gm_read="crossing")
    else:
        # No phase crossing in the sweep: the loss at its top end stands in while the gain still falls there.
        decade = numpy.searchsorted(logf, logf[-1] - 1)
        if decade >= len(logf) - 1 or decibels[-1] >= decibels[decade]:
            raise spice.SimulationError("no phase crossing and the loop gain is not falling at the top of the sweep")
        found.update(gm_hz=float(frequency[-1]), gm_db=float(-decibels[-1]), gm_read="sweep end")
    return found


# the kick

def kick_decay(time, value, period=0.0, kick_at=KICK_AT, settle_from=KICK_AT + KICK_WIDTH + 2 * KICK_EDGE,
               window=WINDOW, floor=ENVELOPE_FLOOR, least=ENVELOPE_LEAST_V):
    """Largest ratio of the envelope of one window over the window before it, per 50 ns.

    The envelope is the largest departure from the value just before the kick. A window is
    50 ns, or period (one cycle at the loop's unity frequency) where that is longer, so that
    every window holds a whole cycle of the ringing, and a longer window's ratio is scaled to
    50 ns. Ratios are taken while the earlier window is above floor times the first, so a loop
    that settles within the first windows reads the ratio it reached there."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 8:
        raise spice.SimulationError("kick record must be one record of at least 8 points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise spice.SimulationError("kick record has non-finite values")
    if not numpy.all(numpy.diff(time) > 0):
        raise spice.SimulationError("kick record's time does not rise")
    span = max(window, period)
    count = int((time[-1] - settle_from) / span * (1 + 1e-9))
    if time[0] > kick_at or count < 3:
        raise spice.SimulationError(f"kick record {time[0]:.3g} to {time[-1]:.3g} s holds under three "
                                    f"windows of {span * 1e9:.0f} ns")

    rest = numpy.interp(kick_at, time, value)
    departure = numpy.abs(value - rest)
    if departure.max() < least:
        raise spice.SimulationError(f"kick moved the node by {departure.max():.3g} V only")
    envelope = []
    for index in range(count):
        inside = (time >= settle_from + index * span) & (time <= settle_from + (index + 1) * span)
        if inside.sum() < 2:
            raise spice.SimulationError(f"kick window at {settle_from + index * span:.3g} s holds under two points")
        envelope.append(float(departure[inside].max()))
    ratios = [envelope[index + 1] / envelope[index] for index in range(count - 1)
              if envelope[index] >= floor * envelope[0]]
    return max(ratios) ** (window / span), envelope


# runs

def netlist_path(folder, name):
    return Path(folder) / "netlists" / f"{name}.spice"


def write_netlists(folder, names):
    """Signoff's netlist, or the schematics, with each named loop's opened copy added."""
    text = spice.netlist_text()
    for name in names:
        loop = LOOPS[name]
        path = netlist_path(folder, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text + "\n" + opened(text, loop.cell, loop.node, loop.moved, loop.moved_side))


def jobs(folder, names, pump_points=None):
    found = []
    for name in names:
        loop = LOOPS[name]
        kick_a = loop.kick_fc * 1e-15 / KICK_WIDTH
        cases = pump_cases(pump_points) if pump_points and loop.cell == "cp" else loop.cases
        for case, params in cases:
            found.append({"loop": name, "case": case, "deck": loop.deck,
                          "netlist": str(netlist_path(folder, name)), "folder": str(Path(folder) / name / case),
                          "params": {**params, "kick_a": f"{kick_a:.4g}", "kick_at": KICK_AT,
                                     "kick_width": KICK_WIDTH}})
    return found


def read_injections(folder):
    """Loop gain of one run from its two injection files."""
    folder = Path(folder)
    for name in ("voltage_injection.dat", "current_injection.dat"):
        if not (folder / name).exists():
            raise spice.SimulationError(f"{folder / name}: missing")
    frequency, voltage = spice.read_wrdata(folder / "voltage_injection.dat")
    current_frequency, current = spice.read_wrdata(folder / "current_injection.dat")
    if len(voltage) != 4 or len(current) != 2:
        raise spice.SimulationError(f"{folder}: injection files hold {len(voltage)} and {len(current)} columns")
    if frequency.shape != current_frequency.shape or not numpy.allclose(frequency, current_frequency):
        raise spice.SimulationError(f"{folder}: the two injections differ in frequency")
    driver = voltage[0] + 1j * voltage[1]
    load = voltage[2] + 1j * voltage[3]
    source = current[0] + 1j * current[1]
    return frequency, from_injections(driver, load, source)


def read_kick(folder, period=0.0):
    path = Path(folder) / "kick.dat"
    if not path.exists():
        raise spice.SimulationError(f"{path}: missing")
    time, columns = spice.read_wrdata(path)
    if len(columns) != 1:
        raise spice.SimulationError(f"{path}: {len(columns)} columns")
    return kick_decay(time, columns[0], period)


def run_job(job):
    # spice.run takes its cells from SIGNOFF_NETLIST, so each run is pointed at a copy of
    # the netlist with its loop's opened block added.
    os.environ["SIGNOFF_NETLIST"] = job["netlist"]
    spice.run(job["deck"], job["folder"], params=job["params"])
    frequency, gain = read_injections(job["folder"])
    found = margins(frequency, gain, positive=LOOPS[job["loop"]].positive)
    period = 1 / found["unity_hz"] if "unity_hz" in found else 0.0
    found["kick_decay"], found["envelope_v"] = read_kick(job["folder"], period)
    return found


def case_tag(case):
    return re.sub(r"[^a-z0-9]+", "_", case.lower()).strip("_")


def figures(name, results):
    """Worst figures of one loop over its cases, and each case's own."""
    loop = LOOPS[name]
    found = {}
    for case, result in results.items():
        tag = f"{name}_{case_tag(case)}"
        if not loop.positive:
            found[f"{tag}_unity_mhz"] = result["unity_hz"] / 1e6
            found[f"{tag}_pm_deg"] = result["pm_deg"]
        found[f"{tag}_gm_db"] = result["gm_db"]
        found[f"{tag}_kick_decay"] = result["kick_decay"]
    if loop.positive:
        found[f"{name}_below_unity_db"] = min(-result["peak_db"] for result in results.values())
    else:
        worst = min(results.values(), key=lambda result: result["pm_deg"])
        found[f"{name}_pm_min_deg"] = worst["pm_deg"]
        found[f"{name}_unity_mhz"] = worst["pm_hz"] / 1e6
        found[f"{name}_unity_max_mhz"] = max(result["unity_hz"] for result in results.values()) / 1e6
    found[f"{name}_gm_min_db"] = min(result["gm_db"] for result in results.values())
    found[f"{name}_kick_decay_max"] = max(result["kick_decay"] for result in results.values())
    return found


def notes(name, results):
    loop = LOOPS[name]
    lines = []
    if loop.note:
        lines.append(f"{name}: {loop.note}")
    for case, result in results.items():
        if result["gm_read"] != "crossing":
            lines.append(f"{name} {case}: no phase crossing up to {result['gm_hz'] / 1e9:.3g} GHz, "
                         f"gain margin read as the loss there")
    return lines


def rows(names, path=spice.CONFIG):
    """Rows of the configuration on the named loops' figures, as (name, figure, min, max)."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle).get("spec", [])
    prefixes = tuple(f"stability.{name}_" for name in names)
    return [(row["name"], row["figure"].split(".", 1)[1], row.get("min"), row.get("max"))
            for row in table if row["figure"].startswith(prefixes)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sim.stability")
    parser.add_argument("--only", nargs="+", choices=sorted(LOOPS),
                        help="run these loops and hold them to their rows, exiting 1 on a miss")
    parser.add_argument("--pump", nargs=2, type=float, action="append", metavar=("CODE", "VTUNE"),
                        help="read the pump's loops at this code and vtune instead of the calibration's ends")
    args = parser.parse_args(argv)
    names = args.only or list(LOOPS)
    points = [(int(code), vtune) for code, vtune in args.pump or []]

    # short runs, served before the loop bench's long ones
    spice.hurry(10)
    folder = Path(spice.workdir()) / "stability"
    write_netlists(folder, names)
    work = jobs(folder, names, points)
    results = spice.parallel(run_job, work, count=WORKERS)

    found = {}
    printed = []
    for name in names:
        mine = {job["case"]: result for job, result in zip(work, results) if job["loop"] == name}
        found.update(figures(name, mine))
        printed += notes(name, mine)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    for line in printed:
        print(line)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")

    if args.only:
        limits = rows(names)
        if not limits:
            print(f"no rows in {spice.CONFIG} read {', '.join(names)}")
            return 1
        missed = spice.row_misses(found, limits)
        if missed:
            print(f"stability rows missed at {spice.corner_name()}: {', '.join(missed)}")
            return 1
        print(f"stability rows met at {spice.corner_name()}: {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
