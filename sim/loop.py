"""Lock of the closed loop: the settling run and the ten-cycle transistor run of one mode."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy

from sim import fit, lock, spice
from sim.modes import MODES, PUMP_NOMINAL, REFERENCE_HZ as REFERENCE, bits

SETTLE_ERROR = 100e-12
SETTLE_MAX_STEP = 25e-12
TEN_CYCLE_STEP = 300e-12
SETTLE_TIME = 2.2e-6
SETTLE_TAIL = 0.2
BEHAVIOURAL = "../benches/behav/"
QUIET = ("gmin stepping failed",)


class LockError(RuntimeError):
    pass


# oscillator model

def oscillator(mode, fitted):
    """f(vtune) polynomial about v0, band and tail codes and band step for one mode, from the
    corner's oscillator fit (sim.fit)."""
    plan = MODES[mode]
    try:
        entry = fitted["modes"][mode]
        code = int(entry["code"])
        band = entry["bands"][str(code)]
        tunes = numpy.asarray(band["vtune"], dtype=float) - 0.6
        values = numpy.asarray(band["f_hz"], dtype=float)
        steps = [abs(float(entry["bands"][str(other)]["f0_hz"]) - float(band["f0_hz"]))
                 for other in (code - 1, code + 1) if str(other) in entry["bands"]]
    except (KeyError, TypeError, ValueError) as error:
        raise LockError(f"the fit has no usable {mode} entry ({error})") from error
    if tunes.size < 3 or not steps or not numpy.all(numpy.isfinite(values)):
        raise LockError(f"band {code} of the {mode} mode has too few samples or neighbours")
    curve = numpy.polyfit(tunes, values, min(3, tunes.size - 1))[::-1]
    curve = numpy.concatenate([curve, numpy.zeros(4 - curve.size)])
    return {"f0": curve[0], "v0": 0.6, "k1": curve[1], "k2": curve[2], "k3": curve[3],
            "band": code, "tail": plan.tail, "band_step_hz": float(numpy.mean(steps))}


def frequency(model, vtune):
    x = vtune - model["v0"]
    return model["f0"] + model["k1"] * x + model["k2"] * x ** 2 + model["k3"] * x ** 3


def gain(model, vtune):
    x = vtune - model["v0"]
    return model["k1"] + 2 * model["k2"] * x + 3 * model["k3"] * x ** 2


def lock_voltage(model, target):
    """Tune voltage where the model meets target, inside 0.2 to 1.0 V."""
    vlock = fit.tune_for(lambda vtune: frequency(model, vtune), target, 0.2, 1.0)
    if vlock is None:
        raise LockError(f"the fitted band does not reach {target / 1e9:.4f} GHz "
                        f"({frequency(model, 0.2) / 1e9:.4f} to {frequency(model, 1.0) / 1e9:.4f} GHz)")
    return vlock


def start_voltage(model, vlock):
    """One band step of frequency above lock, or below where that leaves the tune range."""
    slope = gain(model, vlock)
    if slope == 0:
        raise LockError("zero oscillator gain at lock")
    shift = model["band_step_hz"] / abs(slope)
    return vlock + shift if vlock + shift <= 0.9 else vlock - shift


# filter and pump at the corner

def corner_blocks(pumped):
    """Filter R, C1 and C2 and the pump's unit current at vtune 0.6 V, from the filter's AC bench
    and the pump bench at the nominal code (sim.model.pump_figures_at)."""
    try:
        up, down = pumped["pump_up_ua_600mv"], pumped["pump_dn_ua_600mv"]
        return {"r_ohm": pumped["filter_r_kohm"] * 1e3, "c1_f": pumped["filter_c1_pf"] * 1e-12,
                "c2_f": pumped["filter_c2_pf"] * 1e-12,
                "unit_a": (up + down) / 2 * 1e-6 / PUMP_NOMINAL}
    except KeyError as error:
        raise LockError(f"the filter and pump figures lack {error}") from error


# runs

TRANSISTOR_LEVELS = ("vco", "osc_div", "pll")


def pump_code(mode, model):
    """Pump code that the gain calibration would load: nominal code scaled by the plan's gain
    over the fitted gain at lock, so Kvco Icp stays at the plan's value."""
    slope = abs(gain(model, lock_voltage(model, MODES[mode].target_hz)))
    return int(numpy.clip(round(PUMP_NOMINAL * MODES[mode].kvco_hz_v / slope), 1, 63))


def codes(mode, model):
    values = {"mode": MODES[mode].mode, "fref": REFERENCE}
    values.update(bits(pump_code(mode, model), 6, "c"))
    values.update(bits(model["band"], 5, "b"))
    values.update(bits(model["tail"], 4, "t"))
    return values


def settle_params(mode, model, offset, stop, max_step=SETTLE_MAX_STEP):
    vlock = lock_voltage(model, MODES[mode].target_hz)
    values = codes(mode, model)
    values.update(f0=model["f0"], v0=model["v0"], k1=model["k1"], k2=model["k2"], k3=model["k3"],
                  ratio=MODES[mode].ratio, offset=offset, vstart=start_voltage(model, vlock),
                  tstop=stop, tmax=max_step, tref=1e-9, tenable=1e-9 + 3.5 / REFERENCE)
    return values, vlock


def settle_table(folder, vdd, start):
    """Cycle table of a settling run, and what pll_ctrl made of it: locked at the end, the time
    locked rose and the band code changes, sampled in the middle of each reference cycle, and
    whether the detector's wide flag rose over the last SETTLE_TAIL of the run."""
    run_time, columns = spice.read_wrdata(Path(folder) / "settle.dat")
    if len(columns) != 14:
        raise LockError(f"{folder}/settle.dat has {len(columns)} signals, the deck writes 14")
    ref, fb, vtune, vint, supply, _, _, locked, *band_bits, wide = columns
    table = lock.cycle_table(lock.logic_edges(run_time, ref, vdd), lock.logic_edges(run_time, fb, vdd),
                             start, run_time[-1])

    # logic outputs
    middles = table["bounds"][:, 1]
    levels = numpy.array([numpy.interp(middles, run_time, bit) for bit in band_bits + [locked]])
    if numpy.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise LockError("a logic output of pll_ctrl sits between the rails mid-cycle")
    band = numpy.dot(2 ** numpy.arange(4, -1, -1), levels[:5] > vdd / 2)
    rises = lock.crossings(run_time, locked, vdd / 2)
    logic = {"locked": int(locked[-1] > vdd / 2), "lock_time": rises[0] if rises.size else numpy.nan,
             "band_steps": int(numpy.count_nonzero(numpy.diff(band))), "band": int(band[0]),
             "wide_at_end": int(numpy.max(wide[run_time >= (1 - SETTLE_TAIL) * run_time[-1]]) > vdd / 2)}
    return table, run_time, vtune, logic


def settle(folder, mode, fitted, stop=SETTLE_TIME, max_step=SETTLE_MAX_STEP):
    """Settling run from one band step off and a 100 ps phase error, with pll_ctrl watching it
    from Acquire through d_cosim."""
    from sim import logic

    folder = Path(folder)
    model = oscillator(mode, fitted)
    vdd = spice.corner()["vdd"]
    levels = (BEHAVIOURAL + "vco_fb",)

    # control logic with this run's codes, which the deck loads from the run's parent folder
    folder.mkdir(parents=True, exist_ok=True)
    top = "pll_ctrl_cosim"
    presets = {"Mode": MODES[mode].mode, "Band": model["band"], "Tail": model["tail"],
               "Pump": pump_code(mode, model)}
    try:
        logic.compile_bench(top, logic.DESIGN + [spice.ROOT / "benches" / "behav" / f"{top}.sv"], folder,
                            parameters=presets)
    except logic.LogicError as error:
        raise LockError(str(error)) from error

    # A short first run places the first compared edges, so the phase error can be set.
    guess = (-REFERENCE * (1e-9 + SETTLE_ERROR)) % 1.0
    params, vlock = settle_params(mode, model, guess, 1e-9 + 6.5 / REFERENCE)
    spice.run("settle.sp", folder / "place", params, levels=levels, may_fail=QUIET)
    table, _, _, _ = settle_table(folder / "place", vdd, params["tenable"])
    first = table["phase_error"][0]
    if numpy.isnan(first):
        raise LockError("no feedback edge in the first compared cycle of the placing run")
    offset = (guess + (first - SETTLE_ERROR) * REFERENCE) % 1.0

    params, vlock = settle_params(mode, model, offset, stop, max_step)
    spice.run("settle.sp", folder / "run", params, levels=levels, may_fail=QUIET)
    table, run_time, vtune, watched = settle_table(folder / "run", vdd, params["tenable"])
    if watched["band"] != model["band"]:
        raise LockError(f"pll_ctrl started on band {watched['band']}, the run's band is {model['band']}")
    verdict = lock.settled(table, tail=SETTLE_TAIL)
    write_record(folder, table, mode, model, params["vstart"], verdict["final_phase_error"])
    return {
        "settle_locked": int(verdict["locked"] and watched["locked"] == 1 and watched["band_steps"] == 0
                             and watched["wide_at_end"] == 0),
        "settle_phase_err_ps": verdict["final_phase_error"] * 1e12,
        "settle_drift_ps": verdict["drift"] * 1e12,
        "settle_spread_ps": verdict["spread"] * 1e12,
        "settle_rms_ps": verdict["rms"] * 1e12,
        "settle_slips": verdict["slips"],
        "settle_logic_locked": watched["locked"],
        "settle_logic_lock_us": watched["lock_time"] * 1e6,
        "settle_band_steps": watched["band_steps"],
        "settle_wide_at_end": watched["wide_at_end"],
        "settle_initial_err_ps": table["phase_error"][0] * 1e12,
        "settle_peak_err_ps": float(numpy.nanmax(numpy.abs(table["phase_error"]))) * 1e12,
        "settle_vtune_start": params["vstart"],
        "settle_vtune_lock_model": vlock,
        "settle_vtune_end": float(vtune[-1]),
        "settle_cycles": int(table["phase_error"].size),
        "settle_pump_code": pump_code(mode, model),
    }


# The oscillator's bias nodes settle for tens of nanoseconds after the kick, and its frequency
# with them, so the loop closes only once that drift no longer shows against the step.
TEN_CYCLE_OPEN = 50e-9


def ten_cycle_params(mode, model, step):
    plan = MODES[mode]
    values = codes(mode, model)
    vlock = lock_voltage(model, plan.target_hz)
    values.update(vstart=vlock, step=step, topen=TEN_CYCLE_OPEN, tmax=plan.max_step_s,
                  swing=plan.kick_swing)
    values["tstop"] = values["topen"] + 6e-9 + 11.8 / REFERENCE
    return values


def predicted_correction(mode, model, blocks, vlock, step, cycles):
    """Correction of a phase step after some reference cycles, by the loop equations."""
    from model import loop_equations
    loop = loop_equations.Loop(kvco_hz_v=abs(gain(model, vlock)),
                               icp_a=pump_code(mode, model) * blocks["unit_a"],
                               r_ohm=blocks["r_ohm"], c1_f=blocks["c1_f"], c2_f=blocks["c2_f"],
                               ratio=MODES[mode].ratio, fref_hz=REFERENCE)
    return loop_equations.predicted_correction(loop, step, cycles)


def ten_cycle_run(folder, mode, fitted):
    """Every block in transistors, started in lock with the feedback 300 ps late, for ten reference
    cycles of a true 240 MHz reference. Returns what the deck printed."""
    model = oscillator(mode, fitted)
    params = ten_cycle_params(mode, model, TEN_CYCLE_STEP)
    printed = spice.run("tencycle.sp", Path(folder), params, levels=TRANSISTOR_LEVELS, may_fail=QUIET)
    if not printed.get("period", 0) > 0:
        raise LockError("the ten-cycle run printed no free-running feedback period")
    return printed


def ten_cycle(folder, mode, lock_error, blocks, fitted, printed):
    """Verdict of a ten-cycle run. The step is taken from the static phase error that the
    settling run of the same mode ended with (lock_error)."""
    folder = Path(folder)
    model = oscillator(mode, fitted)
    vstart = lock_voltage(model, MODES[mode].target_hz)

    # free-running drift of the feedback edge a reference cycle, from the open-loop part
    drift = printed["period"] - 1 / REFERENCE
    found, table = ten_cycle_figures(
        folder, mode, lock_error, gain(model, vstart), drift,
        lambda cycles: predicted_correction(mode, model, blocks, vstart, TEN_CYCLE_STEP - lock_error, cycles),
        blocks)
    write_record(folder, table, mode, model, vstart, lock_error, free_period_s=printed["period"])
    found["tc_free_mhz"] = 1e-6 / printed["period"]
    found["tc_fit_offset_pct"] = 100 * (1 / (printed["period"] * REFERENCE) - 1)
    return found


def ten_cycle_figures(folder, mode, lock_error, slope, drift, predict, blocks):
    """Lock figures from the waveforms of a ten-cycle run.

    predict gives the loop equations' correction after a number of reference cycles."""
    ratio = MODES[mode].ratio
    vdd = spice.corner()["vdd"]
    run_time, (ref, fb, p_p, p_n, vtune, vint, supply, enable) = spice.read_wrdata(folder / "tencycle.dat")

    enabled = lock.logic_edges(run_time, enable, vdd)
    if enabled.size != 1:
        raise LockError(f"detector enabled {enabled.size} times")
    table = lock.cycle_table(lock.logic_edges(run_time, ref, vdd), lock.logic_edges(run_time, fb, vdd),
                             enabled[0], run_time[-1])
    if table["phase_error"].size < 10:
        raise LockError(f"only {table['phase_error'].size} whole reference cycles after the step")
    fb_edges = lock.logic_edges(run_time, fb, vdd)
    fb_edges = fb_edges[(fb_edges > table["bounds"][0, 0]) & (fb_edges < table["bounds"][-1, 1])]
    osc_per_fb = lock.cycles_between(lock.oscillator_edges(run_time, p_p, p_n), fb_edges)
    charge = lock.filter_charge(run_time, vtune, vint, blocks["c1_f"], blocks["c2_f"], table["bounds"])
    sign = 1 if slope > 0 else -1
    predicted = predict(table["phase_error"].size - 1)
    verdict = lock.step_verdict(table, osc_per_fb, charge, ratio, gain_sign=sign, lock_error=lock_error,
                                drift=drift, predicted=predicted)
    power = lock.average_power(run_time, supply, vdd, table["bounds"][0, 0], table["bounds"][-1, 1])
    error = table["phase_error"]

    found = {
        "tc_locked": int(verdict["locked"]),
        "tc_fb_per_ref": verdict["fb_per_ref_min"] if verdict["fb_per_ref_min"] != 1 else verdict["fb_per_ref_max"],
        "tc_osc_per_ref": verdict["osc_per_fb_min"] if verdict["osc_per_fb_min"] != ratio else verdict["osc_per_fb_max"],
        "tc_charge_sign": verdict["charge_sign"],
        "tc_charge_right_cycles": verdict["charge_right_cycles"],
        "tc_cycles": verdict["cycles"],
        "tc_step_ps": float(error[0] - lock_error) * 1e12,
        "tc_lock_err_ps": lock_error * 1e12,
        "tc_last_err_ps": float(error[-1]) * 1e12,
        "tc_charge_fc": float(numpy.sum(charge)) * 1e15,
        "tc_correction_ps": verdict["correction"] * 1e12,
        "tc_predicted_ps": predicted * 1e12,
        "power_mw": float(power) * 1e3,
    }
    return found, table


def write_record(folder, table, mode, model, vtune_start, lock_error, **extra):
    """Per-cycle record of a run, for the comparison with the loop model (sim.model.deviation)."""
    record = {"ref_edge_s": table["ref_edges"].tolist(), "phase_error_s": table["phase_error"].tolist(),
              "vtune_start_v": vtune_start, "band": model["band"], "pump": pump_code(mode, model),
              "mode": mode, "lock_error_s": lock_error if numpy.isfinite(lock_error) else 0.0, **extra}
    (Path(folder) / "cycles.json").write_text(json.dumps(record, indent=1) + "\n")


def record(workdir, mode, run):
    """The record that lock_runs' settling (settle) or ten-cycle (tencycle) run wrote."""
    path = Path(workdir) / f"{run}_{mode}" / "cycles.json"
    if not path.exists():
        raise LockError(f"no record at {path}")
    return json.loads(path.read_text())


def static_error(settling):
    """Static phase error that a settling run ended with, or zero where it never settled."""
    value = settling["settle_phase_err_ps"] * 1e-12
    return value if numpy.isfinite(value) else 0.0


def report(mode, run, began=None):
    """A progress line on stderr as a long run starts and ends."""
    if began is None:
        print(f"{mode} {run} run started", file=sys.stderr, flush=True)
        return time.time()
    print(f"{mode} {run} run ended after {(time.time() - began) / 60:.1f} min", file=sys.stderr,
          flush=True)


def _run_job(job):
    """One settling or ten-cycle run, with progress lines and its minutes."""
    run, workdir, mode, fitted = job
    began = report(mode, run)
    if run == "settling":
        found = settle(Path(workdir) / f"settle_{mode}", mode, fitted)
    else:
        found = ten_cycle_run(Path(workdir) / f"tencycle_{mode}", mode, fitted)
    report(mode, run, began)
    return found, (time.time() - began) / 60


def lock_runs(workdir, modes, blocks, fitted):
    """Settling and ten-cycle runs of the modes, all side by side, then each mode's verdict.

    The ten-cycle run does not wait for the settling run: its verdict takes the step from the
    static error that the settling run ended with, a few picoseconds, so they run together."""
    workdir = Path(workdir)
    jobs = [(run, workdir, mode, fitted) for mode in modes for run in ("settling", "ten-cycle")]
    done = dict(zip([(run, mode) for run, _, mode, _ in jobs], spice.parallel(_run_job, jobs, count=len(jobs))))
    results = {}
    for mode in modes:
        settling, settle_minutes = done["settling", mode]
        printed, ten_minutes = done["ten-cycle", mode]
        stepped = ten_cycle(workdir / f"tencycle_{mode}", mode, static_error(settling), blocks, fitted, printed)
        found = {**settling, **stepped, "settle_minutes": settle_minutes, "tc_minutes": ten_minutes}
        found["locked"] = int(settling["settle_locked"] == 1 and stepped["tc_locked"] == 1)
        results[mode] = {f"{mode}_{key}": value for key, value in found.items()}
    return results


# whole loop in transistors

def full(folder, mode, fitted):
    """Whole loop in transistors from the settling run's start, to settled lock."""
    folder = Path(folder)
    model = oscillator(mode, fitted)
    vdd = spice.corner()["vdd"]
    params = ten_cycle_params(mode, model, SETTLE_ERROR)
    vlock = params["vstart"]
    params.update(vstart=start_voltage(model, vlock))
    params["tstop"] = params["topen"] + 4e-9 + SETTLE_TIME
    began = time.time()
    spice.run("full.sp", folder, params, levels=TRANSISTOR_LEVELS, may_fail=QUIET, timeout=6 * 3600)
    seconds = time.time() - began
    run_time, (ref, fb, vtune, vint, supply, enable) = spice.read_wrdata(folder / "full.dat")
    enabled = lock.logic_edges(run_time, enable, vdd)
    table = lock.cycle_table(lock.logic_edges(run_time, ref, vdd), lock.logic_edges(run_time, fb, vdd),
                             enabled[0], run_time[-1])
    verdict = lock.settled(table, tail=SETTLE_TAIL)
    found = {
        "full_locked": int(verdict["locked"]),
        "full_phase_err_ps": verdict["final_phase_error"] * 1e12,
        "full_drift_ps": verdict["drift"] * 1e12,
        "full_spread_ps": verdict["spread"] * 1e12,
        "full_slips": verdict["slips"],
        "full_initial_err_ps": table["phase_error"][0] * 1e12,
        "full_vtune_start": params["vstart"],
        "full_vtune_end": float(vtune[-1]),
        "full_seconds": seconds,
    }
    plot(table, run_time, vtune, mode, spice.ROOT / "doc" / "plots" / f"lock_{mode}.png")
    return {f"{mode}_{key}": value for key, value in found.items()}


def plot(table, run_time, vtune, mode, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path.parent.mkdir(parents=True, exist_ok=True)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    upper.plot(table["ref_edges"] * 1e6, table["phase_error"] * 1e12, ".", markersize=2)
    upper.set_ylabel("fb - ref (ps)")
    lower.plot(run_time * 1e6, vtune)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"benches/full.sp, {mode} mode, {spice.corner_name()}, schematic")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="lock runs of one mode at the corner in CORNER")
    parser.add_argument("--mode", choices=sorted(MODES), default=os.environ.get("MODE", "hi"))
    parser.add_argument("--full", action="store_true", default=os.environ.get("FULL") == "1",
                        help="whole loop in transistors to settled lock (long)")
    options = parser.parse_args(argv[1:])
    mode = options.mode
    folder = spice.workdir() / "loop"
    print(f"corner = {spice.corner_name()}")
    fitted = fit.load_or_make(folder / "fit")
    from sim import model
    blocks = corner_blocks(model.pump_figures_at(folder / "pump"))
    if options.full:
        found = full(folder / f"full_{mode}", mode, fitted)
        locked = found[f"{mode}_full_locked"]
    else:
        found = lock_runs(folder, [mode], blocks, fitted)[mode]
        locked = found[f"{mode}_locked"]
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"lock {mode}: {'yes' if locked == 1 else 'no'}")
    return 0 if locked == 1 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
