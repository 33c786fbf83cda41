"""Noise bench: jitter by source at tt, an estimate from simulated sensitivities and device noise."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from model import noise_budget as budget
from sim import lock, spice
from sim.modes import MODES, REFERENCE_HZ, bits

BAND_HZ = (10e3, 100e6)
GRID_HZ = numpy.geomspace(1e3, 1e9, 601)
REFERENCE_FLOOR_DBC = -150.0
STEPPING = ("gmin stepping failed",)

# kicks of the impulse sensitivity run
KICKS = 20
SPACING_CYCLES = 5
SETTLE_S = 5e-9
STEPS_PER_CYCLE = 200
KICK_A = 1e-3
KICK_WIDTH_S = 2e-12
KICK_EDGE_S = 1e-12
# A kick's phase has settled two cycles later in both modes (the periods after it agree within
# 0.01 ps at tt), so each line fit starts there.
RECOVERY_CYCLES = 2

BIAS_POINTS = 16
WHITE_HZ = 1e9
FLICKER_HZ = 1e5

CORE = ("xnp", "xnn", "xpp", "xpn")
# drain of each core device: +1 on p_p, -1 on p_n
CORE_SIDE = {"xnp": 1, "xpp": 1, "xnn": -1, "xpn": -1}
TAIL_DEVICES = ("xmb", "xm0", "xm1", "xm2", "xm3", "xs0", "xs1", "xs2", "xs3", "xmd")

# Edge jitter estimated from sizes, not simulated: stages in the path, node capacitance (F), and
# the slew (V/s) where the oscillator run gives none. A node's noise is taken as (1 + gamma gm R) kT/C
# with gamma gm R about 2, so 3 kT/C a node and twice that across a differential pair.
LATCH = "a CML latch regenerates at its balanced point, so .noise finds no operating point at its crossing"
FLOP = "the flip-flops' crossing is no stable operating point for .noise"
ESTIMATES = {
    "detector": {"stages": 5, "capacitance_f": 5e-15, "slew_v_s": 3e10, "nodes": 1, "why": FLOP},
    "divider_a": {"stages": 2, "capacitance_f": 20e-15, "slew": "vh", "nodes": 2, "why": LATCH},
    "divider_b": {"stages": 2, "capacitance_f": 20e-15, "slew": "vq", "nodes": 2, "why": LATCH},
    "converter": {"stages": 3, "capacitance_f": 5e-15, "slew": "clk4", "nodes": 1,
                  "why": "no .noise deck at its crossing is written yet"},
    "divider_58": {"stages": 4, "capacitance_f": 5e-15, "slew_v_s": 3e10, "nodes": 1, "why": FLOP},
}


class NoiseError(RuntimeError):
    pass


# ngspice ASCII raw files

def read_raw(path):
    """Vectors of the first plot of an ASCII raw file, by name; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
        rows = [line for line in lines[values_at:] if line.strip()][:count * points]
        numbers = [float(line.split()[-1]) for line in rows]
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: garbled raw file ({error})") from error
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = numpy.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's total output noise density (squared, per Hz) by its instance path."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        # a device's parts are named after its total, which then ends at an underscore
        if any(name[:index] in names for index, letter in enumerate(name) if letter == "_" and index > 7):
            continue
        # onoise_n.xcp.xmsu.nsg13_lv_pmos names a compact model, onoise_r.xosc.xdiva.rqn an element
        parts = name[len("onoise_"):].split(".")
        path = parts[1:-1] if parts[0] == "n" else parts[1:]
        totals[".".join(path) or parts[0]] = vectors[name] ** 2
    if not totals:
        raise NoiseError("the noise run holds no device contribution")
    return totals


def group_density(vectors, keep):
    """Sum of the squared densities of the devices whose instance path keep() accepts."""
    totals = device_totals(vectors)
    chosen = [path for path in totals if keep(path)]
    if not chosen:
        raise NoiseError("no device of the group is in the noise run")
    return sum(totals[path] for path in chosen)


def on_grid(frequency, density, grid=GRID_HZ):
    """A density spectrum on the budget's grid, straight lines on log-log axes."""
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency[0] > grid[0] * 1.0001 or frequency[-1] < grid[-1] * 0.9999:
        raise NoiseError(f"spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover the grid")
    return numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density + 1e-300)))


def density_at(frequency, density, point):
    return float(numpy.exp(numpy.interp(math.log(point), numpy.log(frequency), numpy.log(density + 1e-300))))


# lock point and loop

def loops(folder):
    """Band, pump code, lock point and loop equations of each mode, from the model fitted to the
    target bands at this corner, with the codes that pll_ctrl stores around it."""
    from sim import loop, model
    fitted, _, params, stored = loop.calibrated(folder, max(2, (os.cpu_count() or 2) // 3))
    values, curves = model.read_parameters(params)
    found = {}
    for mode in MODES:
        band, pump = stored[mode]["band"], stored[mode]["pump"]
        vlock = model.lock_voltage(curves[mode][band], MODES[mode].target_hz)
        if vlock is None:
            raise NoiseError(f"band {band} of the {mode} mode does not reach its target")
        found[mode] = {"band": band, "pump": pump, "vtune": float(vlock),
                       "loop": model.loop_at(values, curves, mode, band, pump, float(vlock))}
    return found, values


# oscillator, impulse sensitivity

def isf_params(mode, band, vtune):
    from sim import osc
    period = 1 / MODES[mode].target_hz
    spacing = SPACING_CYCLES * period + period / KICKS
    # The run ends where the next kick would begin.
    stop = SETTLE_S + KICKS * spacing
    return dict(osc.codes(mode, band), vtune=vtune, swing=MODES[mode].kick_swing,
                tstep=f"{period / STEPS_PER_CYCLE:.4e}", tstop=f"{stop:.5e}", probe_a=KICK_A,
                probe_start=SETTLE_S, probe_width=KICK_WIDTH_S, probe_period=f"{spacing:.6e}")


def pushing_jobs(folder, mode, band, vtune):
    """Oscillator bench at the lock point with the mode's tail code and one code less."""
    from sim import fit, osc
    jobs = []
    for tail in (MODES[mode].tail - 1, MODES[mode].tail):
        job = osc.osc_job(mode, band, vtune, **fit.FINE_TIME, **bits(tail, 4, "t"))
        job["name"] = f"pushing_{mode}_tail{tail}"
        job["folder"] = str(folder)
        jobs.append(job)
    return jobs


def pushing(results):
    """Frequency change per supply current change (Hz/A) between the two tail codes, which move
    only the core's tail current."""
    (lower, upper) = results
    for figures in results:
        for key in ("freq_ghz", "idd"):
            if key not in figures or not math.isfinite(figures[key]):
                raise NoiseError(f"the pushing run printed no {key}")
    current = abs(upper["idd"]) - abs(lower["idd"])
    if not current > 0:
        raise NoiseError("the higher tail code drew no more current")
    return (upper["freq_ghz"] - lower["freq_ghz"]) * 1e9 / current


def run_job(job):
    """One oscillator run of the bench: the impulse sensitivity run or a pushing run."""
    if isinstance(job, tuple):
        return isf_run(job)
    from sim import osc
    return osc.run_job(job)


def isf_run(job):
    mode, band, vtune, folder = job
    spice.run("noise_isf.sp", folder, params=isf_params(mode, band, vtune), levels=("vco", "osc_div"),
              may_fail=STEPPING)
    return str(Path(folder) / "isf.dat")


def kick_response(crossings, kick_times, charge, period, recovery=RECOVERY_CYCLES):
    """Phase of each kick in its cycle (rad from the rising zero crossing) and its phase step per
    charge (rad/C, positive where the kick advances the oscillator).

    A line through the crossings before each kick and one through those after it, both from the
    recovery-th cycle after the previous kick, are compared at the kick."""
    crossings = numpy.asarray(crossings, dtype=float)
    kick_times = numpy.asarray(kick_times, dtype=float)
    spacing = float(numpy.median(numpy.diff(kick_times))) if kick_times.size > 1 else (SPACING_CYCLES + 1) * period
    phases, steps = [], []
    for k, kick in enumerate(kick_times):
        earlier = kick_times[k - 1] if k else kick - spacing
        later = kick_times[k + 1] if k + 1 < kick_times.size else kick + spacing
        before = crossings[(crossings > earlier + recovery * period) & (crossings < kick)]
        after = crossings[(crossings > kick + recovery * period) & (crossings < later)]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"kick {k} at {kick * 1e9:.3f} ns has too few crossings around it")
        count_before = numpy.round((before - before[0]) / period)
        count_after = numpy.round((after - before[0]) / period)
        line_before = numpy.polyfit(count_before, before, 1)
        line_after = numpy.polyfit(count_after, after, 1)
        cycle = (kick - line_before[1]) / line_before[0]
        shift = numpy.polyval(line_after, cycle) - numpy.polyval(line_before, cycle)
        phases.append(2 * math.pi * (cycle % 1))
        steps.append(-2 * math.pi * shift / line_before[0] / charge)
    return numpy.array(phases), numpy.array(steps)


def periodic_resample(phases, values, points):
    """Values at phases (rad) resampled on points equally spaced over the cycle."""
    order = numpy.argsort(phases)
    phases, values = numpy.asarray(phases)[order], numpy.asarray(values)[order]
    grid = 2 * math.pi * numpy.arange(points) / points
    return numpy.interp(grid, phases, values, period=2 * math.pi)


def isf_analysis(path, mode):
    """Sensitivity on the bias-point grid, the waveforms at the bias points, and edge slews."""
    time_s, columns = spice.read_wrdata(path)
    names = ("vd", "vpp", "vpn", "vnp", "vnn", "vgpp", "vgpn", "vtail", "vhp", "vhn", "vq", "vo", "clk4")
    if len(columns) != len(names):
        raise NoiseError(f"{path}: {len(columns)} waveforms, expected {len(names)}")
    wave = dict(zip(names, columns))
    params = isf_params(mode, 0, 0.6)
    period = 1 / MODES[mode].target_hz
    spacing = float(params["probe_period"])
    kicks = SETTLE_S + spacing * numpy.arange(KICKS) + KICK_EDGE_S + KICK_WIDTH_S / 2
    charge = KICK_A * (KICK_WIDTH_S + KICK_EDGE_S)
    crossings = lock.crossings(time_s, wave["vd"], 0.0)
    if crossings.size < KICKS * SPACING_CYCLES:
        raise NoiseError(f"{path}: {crossings.size} oscillator cycles, the oscillator did not run")
    phases, steps = kick_response(crossings, kicks, charge, period)
    sensitivity = periodic_resample(phases, steps, BIAS_POINTS)

    # bias points over the last clean cycle before the first kick
    start = crossings[crossings < SETTLE_S - period][-1]
    local = crossings[crossings > start][0] - start
    times = start + local * numpy.arange(BIAS_POINTS) / BIAS_POINTS
    points = {name: numpy.interp(times, time_s, wave[name]) for name in names}

    window = (time_s > SETTLE_S - 20 * period) & (time_s < SETTLE_S)
    found = {"frequency_hz": 1 / local, "amplitude_v": float(numpy.max(wave["vd"][window])),
             "common_mode_v": float(numpy.mean((wave["vpp"][window] + wave["vpn"][window]) / 2)),
             "divider_a_cm_v": float(numpy.mean((wave["vhp"][window] + wave["vhn"][window]) / 2))}
    wave["vh"] = wave["vhp"] - wave["vhn"]
    # The converter's output starts toggling only after about 4.3 ns in the low mode at tt, so the
    # slews are read over the run after SETTLE_S, where every stage runs. The kicks are too small
    # to move a slew.
    long_window = time_s > SETTLE_S
    for name, level in (("vh", 0.0), ("vq", 0.0), ("vo", 0.0), ("clk4", None)):
        signal = wave[name][long_window]
        if level is None:
            level = (signal.max() + signal.min()) / 2
        found[f"slew_{name}"] = crossing_slew(time_s[long_window], signal - level)
    return phases, steps, sensitivity, points, found


def crossing_slew(time_s, signal):
    """Mean absolute slope (V/s) of a waveform at its zero crossings; none fails."""
    index = numpy.nonzero(numpy.sign(signal[:-1]) != numpy.sign(signal[1:]))[0]
    if index.size < 4:
        raise NoiseError("a waveform has too few crossings for its slew")
    slope = numpy.abs((signal[index + 1] - signal[index]) / (time_s[index + 1] - time_s[index]))
    return float(numpy.mean(slope))


# oscillator, device noise at the bias points

def core_noise(folder, points):
    """White density, flicker amplitude and drain current of each core device at each bias point."""
    result = {name: {"white": [], "flicker": [], "current": []} for name in CORE}
    for j in range(BIAS_POINTS):
        params = {"vpp": points["vpp"][j], "vpn": points["vpn"][j], "vnp": points["vnp"][j],
                  "vnn": points["vnn"][j], "vgpp": points["vgpp"][j], "vgpn": points["vgpn"][j],
                  "vtail": points["vtail"][j]}
        run = Path(folder) / f"point_{j:02d}"
        found = spice.run("noise_core.sp", run, params={k: f"{v:.6f}" for k, v in params.items()})
        vectors = read_raw(run / "noise_core.raw")
        totals = device_totals(vectors)
        frequency = vectors["frequency"]
        for name in CORE:
            if name not in totals or f"id_{name[1:]}" not in found:
                raise NoiseError(f"bias point {j}: no noise or current of {name}")
            density = totals[name]
            white = density_at(frequency, density, WHITE_HZ)
            slow = density_at(frequency, density, FLICKER_HZ)
            result[name]["white"].append(white)
            result[name]["flicker"].append(math.sqrt(max(slow - white, 0.0)))
            result[name]["current"].append(found[f"id_{name[1:]}"])
    return {name: {key: numpy.array(value) for key, value in entry.items()} for name, entry in result.items()}


def oscillator_sources(folder, mode, band, vtune, sensitivity, points, found, kvco_hz_v, pushing_hz_a):
    """Free-running phase density (rad^2/Hz) of each oscillator source on the grid."""
    from sim import osc
    folder = Path(folder)
    sources = {}

    # cross-coupled pairs
    # A drain current on one side is half a differential current. A device's flicker counts
    # through the cycle's mean of sensitivity times its amplitude, so its AM-PM part is left out.
    core = core_noise(folder / "core", points)
    pairs = numpy.zeros_like(GRID_HZ)
    for name in CORE:
        entry = core[name]
        pairs += budget.oscillator_phase(GRID_HZ, sensitivity, entry["white"] / 4,
                                         CORE_SIDE[name] * entry["flicker"] / 2, FLICKER_HZ)
    sources["oscillator_pairs"] = pairs

    # tail and the bias mirrored into it
    run = folder / "tail"
    spice.run("noise_tail.sp", run, params=dict(osc.codes(mode, band), vtune=vtune,
                                                 vcm=found["common_mode_v"]),
              levels=("vco", "osc_div"), may_fail=STEPPING)
    vectors = read_raw(run / "noise_tail.raw")
    steering = (core["xpp"]["current"] - core["xpn"]["current"]) / (
        2 * (core["xpp"]["current"] + core["xpn"]["current"]))
    groups = {"oscillator_tail": lambda path: path.startswith("xosc.xvco.xc.")
              and path.split(".")[3] in TAIL_DEVICES,
              "bias_tail": lambda path: path.startswith("xosc.xbias.") or path.startswith("xosc.xrpcore")}
    # Slow tail noise moves the frequency as the measured pushing does, which holds the
    # amplitude's effect on the varactors as well. Its white noise near the harmonics adds
    # through the sensitivity, steered to the side whose PMOS conducts.
    for name, keep in groups.items():
        density = group_density(vectors, keep)
        white = density_at(vectors["frequency"], density, WHITE_HZ)
        slow = on_grid(vectors["frequency"], density)
        sources[name] = (budget.oscillator_phase(GRID_HZ, sensitivity, white * steering ** 2)
                         + budget.tune_phase(GRID_HZ, slow, pushing_hz_a))

    # tank, varactors, bank and divider load as a stationary current at the primary
    run = folder / "tank"
    spice.run("noise_tank.sp", run, params=dict(osc.codes(mode, band), vtune=vtune, load=1,
                                                 f0=MODES[mode].target_hz),
              levels=("vco",), may_fail=STEPPING)
    vectors = read_raw(run / "noise_tank.raw")
    excluded = set(CORE) | set(TAIL_DEVICES)
    density = group_density(vectors, lambda path: not (path.startswith("xc.") and path.split(".")[1] in excluded))
    impedance = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
    sources["oscillator_tank"] = budget.oscillator_phase(GRID_HZ, sensitivity, density[0] / impedance ** 2)
    found["tank_ohm"] = impedance
    found["tank_current_pa"] = math.sqrt(density[0]) / impedance * 1e12

    # Varactor gate bias. The sections' shares of Kvco are not measured, so the worst section's
    # gate noise takes the whole gain, an upper bound.
    worst = None
    for section in range(1, 5):
        gate = read_raw(run / f"noise_gate{section}.raw")
        density = on_grid(gate["frequency"], gate["onoise_spectrum"] ** 2)
        worst = density if worst is None else numpy.maximum(worst, density)
    sources["oscillator_varactor_bias"] = budget.tune_phase(GRID_HZ, worst, kvco_hz_v)
    return sources


# pump, filter, buffers

def pump_sources(folder, mode, pump, vtune, overlap_s):
    """Current density at the pump output (A^2/Hz) of the pump and of the bias into it.

    Both halves conduct only for the detector's reset overlap, so the held pump's noise is gated
    by that share of the reference period."""
    run = Path(folder) / "pump"
    spice.run("noise_pump.sp", run, params=dict(bits(pump, 6, "c"), vtune=vtune), may_fail=STEPPING)
    vectors = read_raw(run / "noise_pump.raw")
    duty = overlap_s * REFERENCE_HZ
    if not 0 < duty < 1:
        raise NoiseError(f"reset overlap {overlap_s} s is no share of the reference period")
    sources = {}
    for name, prefix in (("pump", "xcp."), ("bias_pump", "xbias.")):
        density = group_density(vectors, lambda path, prefix=prefix: path.startswith(prefix))
        sources[name] = budget.gated(GRID_HZ, vectors["frequency"], density, duty, REFERENCE_HZ)
    return sources, duty


def filter_source(folder, vtune):
    """Voltage density at vtune (V^2/Hz) of the filter's own devices, pump open."""
    run = Path(folder) / "filter"
    spice.run("noise_filter.sp", run, params={"vtune": vtune})
    vectors = read_raw(run / "noise_filter.raw")
    return on_grid(vectors["frequency"], group_density(vectors, lambda path: path.startswith("xlpf.")))


def sampled_timing(noise_frequency, noise_psd, slew_v_s, edge_rate_hz, grid=GRID_HZ):
    """Timing density (s^2/Hz) of edges that sample a noise voltage (V^2/Hz) at a slew rate."""
    try:
        return budget.fold(grid, noise_frequency, noise_psd, edge_rate_hz) / slew_v_s ** 2
    except budget.BudgetError as error:
        raise NoiseError(str(error)) from error


def reference_buffer_source(folder):
    """Timing density at the detector input from the reference receiver's first stage."""
    run = Path(folder) / "refbuf"
    spice.run("noise_refbuf.sp", run, may_fail=STEPPING)
    vectors = read_raw(run / "noise_refbuf.raw")
    frequency = vectors["frequency"]
    gain = density_at(frequency, vectors["onoise_spectrum"] / vectors["inoise_spectrum"], REFERENCE_HZ)
    # the reference bench's drive: 0.3 V sine through 50 ohm
    slew = gain * 2 * math.pi * REFERENCE_HZ * 0.3
    return sampled_timing(frequency, vectors["onoise_spectrum"] ** 2, slew, REFERENCE_HZ)


def output_buffer_source(folder, mode, common_mode_v, slew_v_s):
    """Timing density at the output from the output buffer, both edges of the half-rate clock."""
    run = Path(folder) / "outbuf"
    spice.run("noise_outbuf.sp", run, params={"vcm": f"{common_mode_v:.5f}", "mode": MODES[mode].mode},
              may_fail=STEPPING)
    vectors = read_raw(run / "noise_outbuf.raw")
    density = group_density(vectors, lambda path: path.startswith("xout.") or path.startswith("xbias."))
    return sampled_timing(vectors["frequency"], density, slew_v_s, MODES[mode].target_hz)


def estimated_sigma(entry, found):
    slew = entry.get("slew_v_s") or found[f"slew_{entry['slew']}"]
    thermal = budget.BOLTZMANN * (spice.corner()["temp"] + 273.15)
    noise = 3 * entry["nodes"] * thermal / entry["capacitance_f"]
    return math.sqrt(entry["stages"]) * budget.edge_sigma(noise, slew)


# the budget of one mode

def mode_budget(folder, mode, lock, overlap_s, isf_path, pushing_hz_a):
    folder = Path(folder)
    loop = lock["loop"]
    phases, steps, sensitivity, points, found = isf_analysis(isf_path, mode)
    phase = oscillator_sources(folder / "oscillator", mode, lock["band"], lock["vtune"], sensitivity,
                               points, found, loop.kvco_hz_v, pushing_hz_a)
    sources = {name: budget.from_oscillator(loop, GRID_HZ, psd) for name, psd in phase.items()}
    pumped, duty = pump_sources(folder, mode, lock["pump"], lock["vtune"], overlap_s)
    for name, psd in pumped.items():
        sources[name] = budget.from_pump(loop, GRID_HZ, psd)
    sources["filter_resistor"] = budget.from_tune(loop, GRID_HZ, filter_source(folder, lock["vtune"]))
    sources["reference"] = budget.from_input(loop, GRID_HZ, budget.reference_timing(
        REFERENCE_FLOOR_DBC, REFERENCE_HZ) * numpy.ones_like(GRID_HZ))
    sources["reference_buffer"] = budget.from_input(loop, GRID_HZ, reference_buffer_source(folder))
    sources["output_buffer"] = output_buffer_source(folder, mode, found["divider_a_cm_v"], found["slew_vo"])

    # estimated from sizes: feedback path and detector through H, divider A like the oscillator
    estimated = {}
    for name, entry in ESTIMATES.items():
        sigma = estimated_sigma(entry, found)
        estimated[name] = sigma
        white = budget.edge_timing_psd(sigma, REFERENCE_HZ if name != "divider_a" else MODES[mode].target_hz)
        density = white * numpy.ones_like(GRID_HZ)
        if name == "divider_a":
            sources[name] = budget.high_pass(loop, GRID_HZ, density)
        else:
            sources[name] = budget.from_input(loop, GRID_HZ, density)

    total, each, shares = budget.budget(GRID_HZ, sources, *BAND_HZ)
    free = sum(phase.values())
    summary = {
        "jitter_ps": total * 1e12,
        "band": lock["band"], "pump": lock["pump"], "vtune_lock_v": lock["vtune"],
        "kvco_mhz_v": loop.kvco_hz_v / 1e6,
        "pump_duty_pct": 100 * duty,
        "oscillator_ghz": found["frequency_hz"] / 1e9,
        "oscillator_amplitude_v": found["amplitude_v"],
        "tank_ohm": found["tank_ohm"],
        "pushing_mhz_ma": pushing_hz_a / 1e9,
        "isf_peak_rad_per_fc": float(numpy.max(numpy.abs(steps))) * 1e-15,
        # A sinusoidal tank's peak sensitivity is one over its charge swing, C times the amplitude.
        "isf_capacitance_pf": 1e12 / (float(numpy.max(numpy.abs(steps))) * found["amplitude_v"]),
        "oscillator_1mhz_dbc": float(budget.phase_to_dbc(numpy.interp(1e6, GRID_HZ, free))),
        "oscillator_10mhz_dbc": float(budget.phase_to_dbc(numpy.interp(1e7, GRID_HZ, free))),
    }
    for name in sources:
        summary[f"{name}_ps"] = each[name] * 1e12
        summary[f"{name}_pct"] = shares[name]
    record = {"mode": mode, "corner": spice.corner_name(), "band_hz": BAND_HZ,
              "kind": "estimate from simulated sensitivities and device noise, schematic",
              "frequency_hz": GRID_HZ.tolist(), "carrier_hz": MODES[mode].target_hz,
              "timing_psd": {name: numpy.asarray(value).tolist() for name, value in sources.items()},
              "estimated_sigma_s": estimated,
              "estimated_why": {name: entry["why"] for name, entry in ESTIMATES.items()},
              "isf": {"phase_rad": phases.tolist(), "rad_per_c": steps.tolist()},
              "summary": summary}
    return summary, record


def figures(folder):
    """Every figure of the bench, and the per-mode records written beside it."""
    folder = Path(folder)
    locks, values = loops(folder)
    jobs = [(mode, locks[mode]["band"], locks[mode]["vtune"], str(folder / f"isf_{mode}")) for mode in MODES]
    for mode in MODES:
        jobs += pushing_jobs(folder / "pushing", mode, locks[mode]["band"], locks[mode]["vtune"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run_job, jobs))
    paths = dict(zip(MODES, results[:len(MODES)]))
    pushes = {mode: pushing(results[len(MODES) + 2 * index:len(MODES) + 2 * index + 2])
              for index, mode in enumerate(MODES)}
    found = {}
    for mode in sorted(MODES, key=lambda name: name != "hi"):
        summary, record = mode_budget(folder / mode, mode, locks[mode], values["pfd_reset_s"], paths[mode],
                                      pushes[mode])
        (folder / f"budget_{mode}.json").write_text(json.dumps(record, indent=1) + "\n")
        for key, value in summary.items():
            found[f"{mode}_{key}"] = value
    return found


def main():
    # the loop runs' raised priority, so the budget does not wait behind them for a core
    spice.hurry(10)
    # The jitter rows are at the typical corner alone, and signoff accepts a bench that prints
    # nothing at a corner that no row reads.
    if os.environ.get("SIGNOFF_CORNER") and spice.corner_name() != "tt":
        print(f"noise budget not run at {spice.corner_name()}: no row reads it there", file=sys.stderr)
        return 0
    folder = spice.workdir() / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = figures(folder)
    except Exception as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        raise
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    for name, entry in ESTIMATES.items():
        print(f"{name}: estimated from sizes, not simulated, because {entry['why']}", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
