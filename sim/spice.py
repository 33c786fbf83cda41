"""Run ngspice benches at a corner, inside or outside signoff."""

import math
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff/pll.limits.toml"
CONFIG = ROOT / "signoff/pll.toml"
CROSSINGS = ROOT / "sim/crossings.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


# Wall-clock bound of one tool run. Every run is bounded by its own simulated time or case count,
# and signoff's bench limits bound a whole bench, so this only catches a tool that hangs. A run
# can wait a long time for a core while signoff runs every bench and corner at once.
HANG_S = 4 * 3600


class SimulationError(RuntimeError):
    pass


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def crossings():
    """Corners outside signoff, at the crossings of the specification's ranges."""
    found = corners(CROSSINGS)
    clash = sorted(set(found) & set(corners()))
    if clash:
        raise SimulationError(f"{CROSSINGS} names signoff corners {clash}")
    return found


# The specification names the corners by process; the limits name them tt, slow and fast.
ALIASES = {"ss": "slow", "ff": "fast"}


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"
    return ALIASES.get(name, name)


def check_corner(name):
    """One line naming the valid corners where name is none of them, else None."""
    signoff, crossing = corners(), crossings()
    if ALIASES.get(name, name) in {**signoff, **crossing}:
        return None
    aliases = {full: alias for alias, full in ALIASES.items()}
    named = [f"{aliases[full]} or {full}" if full in aliases else full for full in signoff]
    return f"unknown corner {name!r}: use {', '.join(named)}, or a crossing ({', '.join(sorted(crossing))})"


def corner():
    """The corner as signoff sets it, or as the locked limits or the crossings give it."""
    name = corner_name()
    table = corners()
    if name not in table:
        table.update(crossings())
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the limits and crossings define {sorted(table)}")
    entry = dict(table[name])
    if os.environ.get("SIGNOFF_VDD"):
        entry["vdd"] = float(os.environ["SIGNOFF_VDD"])
        entry["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return entry


def header_text():
    """Model header: signoff's own where it hands one over, else the same lines."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        text = Path(given).read_text()
    else:
        c = corner()
        process = c["process"]
        res, cap, hbt = c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ")
        lines = [
            f"* {c['name']}",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib res_{res}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}",
            f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
            f".lib {MODELS}/cornerDIO.lib dio_{process}",
            f".include {MODELS}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {c['temp']}",
            f".param vdd={c['vdd']}",
        ]
        lines += [f".param {key}={value}" for key, value in c.get("params", {}).items()]
        text = "\n".join(lines) + "\n"
    return text + f".include {STDCELLS}\n"


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def netlist_text():
    """Leaf subcircuits: signoff's netlist where given, else the schematics.

    A schematic not written yet is left out, so a deck that uses it fails in ngspice."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    files = [ROOT / "analog" / f"{cell}.spice" for cell in leaf_cells()]
    return "".join(path.read_text() + "\n" for path in files if path.exists())


def spiceinit_text():
    return "".join(f"osdi '{OSDI / name}'\n" for name in
                   ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


def workdir():
    """Run folder of this bench: signoff's, or build/CORNER outside it."""
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) if base else ROOT / "build" / "runs" / corner_name()
    path.mkdir(parents=True, exist_ok=True)
    return path


def prepare(folder, params=None, levels=()):
    """Write header.spice, cells.spice, params.spice and .spiceinit into a run folder.

    levels names files of analog/ (vco, pll) that include leaf cells by name."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "header.spice").write_text(header_text())
    cells = netlist_text()
    for level in levels:
        cells += (ROOT / "analog" / f"{level}.spice").read_text() + "\n"
    (folder / "cells.spice").write_text(cells)
    lines = [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    return folder


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(deck, folder, params=None, levels=(), may_fail=(), timeout=HANG_S):
    """Run one bench deck in its own folder and return the figures it printed.

    The deck is a file of benches/ (or a path), copied beside the header it includes."""
    folder = prepare(folder, params, levels)
    source = Path(deck)
    if not source.is_absolute():
        source = ROOT / "benches" / deck
    target = folder / source.name
    shutil.copy(source, target)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    returncode, stdout, log = measured_run(["ngspice", "-b", target.name], folder, env, timeout)
    problems = log_problems(log, may_fail)
    if returncode != 0 or problems:
        shown = "\n".join(problems[:8]) or log[-2000:]
        raise SimulationError(f"{target} (exit {returncode}):\n{shown}")
    return parse_figures(stdout)


STEPPING_NOTE = re.compile(r"^(Note: (Starting .*stepping|.*stepping completed)|Warning: .*stepping failed)$")


def log_problems(log, may_fail=()):
    """Lines of a tool's log that fail its run, less those holding a name in may_fail.

    A singular matrix at the operating point is let through where ngspice's stepping that
    follows it completes, because that step then finds the point from a solvable matrix."""
    lines = [line.strip() for line in log.splitlines()]
    problems = []
    for index, line in enumerate(lines):
        if not re.search(r"\berror\b|failed|no such vector|singular|timestep too small", line, re.IGNORECASE):
            continue
        if any(name in line.lower() for name in may_fail):
            continue
        if "singular matrix" in line.lower() and recovered(lines[index + 1:]):
            continue
        problems.append(line)
    return problems


def recovered(after):
    """Whether the stepping notes right after a warning end in a completed stepping."""
    for line in after:
        if not line:
            continue
        if not STEPPING_NOTE.match(line):
            return False
        if line.endswith("stepping completed"):
            return True
    return False


def measured_run(command, folder, env, timeout):
    """Run a tool in folder with its output in files: (exit code, stdout, whole log).

    The log ends with the run's own CPU seconds, read from the kernel when the run is reaped,
    so a bench's time can be split by run while other runs share the machine."""
    folder = Path(folder)
    expired = threading.Event()
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=out, stderr=err)

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            timer.cancel()
    stdout = (folder / "stdout.txt").read_text(errors="replace")
    log = stdout + (folder / "stderr.txt").read_text(errors="replace")
    (folder / "stdout.txt").unlink()
    (folder / "stderr.txt").unlink()
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "ngspice.log").write_text(log + f"\nrun_cpu_s = {seconds:.1f}\n")
    if expired.is_set():
        raise SimulationError(f"{folder / command[-1]}: timed out after {timeout} s")
    return process.returncode, stdout, log


def row_misses(found, limits):
    """Rows of (name, figure, min, max) whose figure is missing, not finite or out of bounds."""
    result = []
    for name, figure, low, high in limits:
        value = found.get(figure)
        if value is None or not math.isfinite(value):
            result.append(f"{name} (no {figure})")
        elif (low is not None and value < low) or (high is not None and value > high):
            result.append(f"{name} ({figure} = {value:.4g})")
    return result


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, the tools' runs among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def hurry(step=5):
    """Raise this process's scheduling priority where the system allows it; the runs it starts
    inherit it. Only the order in which the machine serves its runs changes."""
    try:
        os.nice(-step)
    except OSError:
        pass


def workers():
    return max(1, (os.cpu_count() or 3) // 3)


def parallel(function, jobs, count=None):
    """Map a picklable function over jobs on nproc/3 processes, in order.

    The workers are spawned, not forked, because the benches start pools from several threads
    at once, and a child forked while another thread held a lock hung a whole bench."""
    with ProcessPoolExecutor(max_workers=count or workers(),
                             mp_context=multiprocessing.get_context("spawn")) as pool:
        return list(pool.map(function, jobs))


def read_wrdata(path):
    """Columns of an ngspice wrdata file as a list of numpy arrays (x, y pairs dropped)."""
    import numpy
    data = numpy.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: no data")
    time = data[:, 0]
    return time, [data[:, index] for index in range(1, data.shape[1], 2)]


def main(argv):
    """`python3 -m sim.spice CORNER` exits 2 with one line where CORNER is not a corner."""
    if len(argv) != 2:
        print("usage: python3 -m sim.spice CORNER", file=sys.stderr)
        return 2
    problem = check_corner(argv[1])
    if problem:
        print(problem, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
