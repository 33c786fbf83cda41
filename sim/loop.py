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
TEN_CYCLE_STEP = 300e-12
SETTLE_TIME = 2.2e-6
SETTLE_WINDOW = 0.44e-6
SETTLE_TAIL = 0.2
BEHAVIOURAL = "../benches/behav/"
QUIET = ("gmin stepping failed",)


class LockError(RuntimeError):
    pass


# The settling run's maximum step and trtol by corner. Each is kept where a high-mode run at half
# of it (half the step, a quarter of trtol and at least 1) gives the same rms and drift within
# 0.5 ps and the same final error within 1 ps. At trtol 7 the final error moved by 3 to 10 ps.
SETTLE_STEPS = {"tt": (25e-12, 1), "slow": (25e-12, 1), "fast": (25e-12, 1)}


def settle_step(name=None):
    """Maximum step and trtol of the settling run at a corner. A crossing, which has no pair of
    its own, takes the finest of the signoff corners' settings."""
    name = spice.corner_name() if name is None else name
    if name in SETTLE_STEPS:
        return SETTLE_STEPS[name]
    if name not in spice.crossings():
        raise LockError(f"no settling step for corner {name!r}")
    return min(SETTLE_STEPS.values(), key=lambda setting: (setting[1], setting[0]))


def chosen_step(max_step, trtol):
    """The given maximum step and trtol, each the corner's where it is None."""
    corner_step, corner_trtol = settle_step()
    return (corner_step if max_step is None else max_step, corner_trtol if trtol is None else trtol)


# oscillator model

def oscillator(mode, fitted, band):
    """f(vtune) polynomial about v0, tail code and band step of one band of one mode, from the
    corner's oscillator fit (sim.fit)."""
    plan = MODES[mode]
    try:
        entry = fitted["modes"][mode]
        code = int(band)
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


def stored_codes(params):
    """Band and pump code of each mode as pll_ctrl's calibration stores them, running around the
    model whose parameter file is params (sim.logic.lock_run)."""
    from sim import logic
    try:
        stored = logic.lock_run(str(params))
    except logic.LogicError as error:
        raise LockError(f"pll_ctrl around the model stored no codes: {error}") from error
    return {mode: {"band": stored[f"cal_band_{mode}"], "pump": stored[f"cal_pump_{mode}"]} for mode in MODES}


def calibrated(folder, count):
    """The target bands' fit at this corner, the filter, pump, vtmon and detector benches, the
    model's parameter file made from them, and the band and pump code of each mode that pll_ctrl
    stores around that model: (fitted, pumped, params, stored).

    A band that pll_ctrl stores outside the fitted ones is fitted with its neighbours, and the
    calibration runs again on the wider fit."""
    from concurrent.futures import ThreadPoolExecutor
    from sim import model
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        benches = pool.submit(model.block_benches, folder / "model")
        pumped = pool.submit(model.pump_figures_at, folder / "pump")
        fitted = fit.target_fit(folder / "fit", count=count)
        benches, pumped = benches.result(), pumped.result()
    params = model.parameters(folder / "model", fitted, pumped, benches)
    stored = stored_codes(params)
    wider = fit.holding(fitted, {mode: stored[mode]["band"] for mode in MODES}, folder / "fit_wider", count)
    if wider is not fitted:
        fitted = wider
        params = model.parameters(folder / "model", fitted, pumped, benches)
        stored = stored_codes(params)
    for mode in MODES:
        if str(stored[mode]["band"]) not in fitted["modes"][mode]["bands"]:
            raise LockError(f"pll_ctrl stored band {stored[mode]['band']} of the {mode} mode "
                            "outside the fitted bands")
    return fitted, pumped, params, stored


def codes(mode, model, pump):
    values = {"mode": MODES[mode].mode, "fref": REFERENCE}
    values.update(bits(pump, 6, "c"))
    values.update(bits(model["band"], 5, "b"))
    values.update(bits(model["tail"], 4, "t"))
    return values


def settle_params(mode, model, pump, offset, stop, max_step=None, trtol=None):
    max_step, trtol = chosen_step(max_step, trtol)
    if trtol > 1 and trtol != round(trtol):
        raise LockError(f"trtol {trtol}: above 1 the deck can only pass a whole number")
    vlock = lock_voltage(model, MODES[mode].target_hz)
    values = codes(mode, model, pump)
    values.update(f0=model["f0"], v0=model["v0"], k1=model["k1"], k2=model["k2"], k3=model["k3"],
                  ratio=MODES[mode].ratio, offset=offset, vstart=vlock, tstop=stop, tmax=max_step,
                  trtol=trtol, window=SETTLE_WINDOW, tref=1e-9, tenable=1e-9 + 3.5 / REFERENCE)
    return values, vlock


def settle_table(folder, vdd, start, window=None):
    """Cycle table of a settling run, and what pll_ctrl made of it: the time locked rose, whether
    it held over the judged window (the last window seconds of the run, or its last SETTLE_TAIL),
    the band code changes, sampled in the middle of each reference cycle, and whether the
    detector's wide flag rose in the judged window."""
    run_time, columns = spice.read_wrdata(Path(folder) / "settle.dat")
    if len(columns) != 14:
        raise LockError(f"{folder}/settle.dat has {len(columns)} signals, the deck writes 14")
    ref, fb, vtune, vint, supply, _, _, locked, *band_bits, wide = columns
    table = lock.cycle_table(lock.logic_edges(run_time, ref, vdd), lock.logic_edges(run_time, fb, vdd),
                             start, run_time[-1])
    judged = (1 - SETTLE_TAIL) * run_time[-1] if window is None else run_time[-1] - window
    if not run_time[0] <= judged < run_time[-1]:
        raise LockError(f"a judged window of {run_time[-1] - judged:.3g} s does not fit the run")

    # logic outputs
    middles = table["bounds"][:, 1]
    levels = numpy.array([numpy.interp(middles, run_time, bit) for bit in band_bits + [locked]])
    if numpy.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise LockError("a logic output of pll_ctrl sits between the rails mid-cycle")
    band = numpy.dot(2 ** numpy.arange(4, -1, -1), levels[:5] > vdd / 2)
    rises = lock.crossings(run_time, locked, vdd / 2)
    inside = middles >= judged
    held = bool(numpy.any(inside)) and bool(numpy.all(levels[5][inside] > vdd / 2)) and locked[-1] > vdd / 2
    logic = {"locked": int(held), "lock_time": rises[0] if rises.size else numpy.nan,
             "band_steps": int(numpy.count_nonzero(numpy.diff(band))), "band": int(band[0]),
             "wide_at_end": int(numpy.max(wide[run_time >= judged]) > vdd / 2)}
    return table, run_time, vtune, logic


def settle_tone(table, run_time, vtune, model):
    """Largest tone of vtune's cycle means over the judged window, and its estimated spur on
    the oscillator at the lock point (sim.lock.largest_tone, sim.lock.fm_sideband_dbc)."""
    judged = table["bounds"][:, 0] >= run_time[-1] - SETTLE_WINDOW
    try:
        means = lock.cycle_means(run_time, vtune, table["bounds"][judged])
        tone = lock.largest_tone(table["ref_edges"][judged], means)
        spur = lock.fm_sideband_dbc(gain(model, float(numpy.mean(means))), tone["amplitude"], tone["frequency"])
    except lock.MeasurementError as error:
        raise LockError(f"no tone reading of vtune: {error}") from error
    return {"settle_tone_mhz": tone["frequency"] * 1e-6, "settle_tone_mv": tone["amplitude"] * 1e3,
            "settle_tone_dbc": spur}


def settle(folder, mode, fitted, chosen, stop=SETTLE_TIME, max_step=None, trtol=None):
    """Settling run from the lock voltage and a 100 ps phase error, with pll_ctrl watching it
    from Acquire through d_cosim. chosen holds the band and pump code that pll_ctrl stored.

    The deck ends the run SETTLE_WINDOW after locked rose, or at stop where it never rises, and
    the verdict judges the last SETTLE_WINDOW of the run. The maximum step and trtol are the
    corner's (settle_step) where they are not given."""
    from sim import logic

    max_step, trtol = chosen_step(max_step, trtol)
    folder = Path(folder)
    pump = chosen["pump"]
    model = oscillator(mode, fitted, chosen["band"])
    vdd = spice.corner()["vdd"]
    levels = (BEHAVIOURAL + "vco_fb",)

    # control logic with this run's codes, which the deck loads from the run's parent folder
    folder.mkdir(parents=True, exist_ok=True)
    top = "pll_ctrl_cosim"
    presets = {"Mode": MODES[mode].mode, "Band": model["band"], "Tail": model["tail"],
               "Pump": pump}
    try:
        logic.compile_bench(top, logic.DESIGN + [spice.ROOT / "benches" / "behav" / f"{top}.sv"], folder,
                            parameters=presets)
    except logic.LogicError as error:
        raise LockError(str(error)) from error

    # A short first run places the first compared edges, so the phase error can be set.
    guess = (-REFERENCE * (1e-9 + SETTLE_ERROR)) % 1.0
    params, vlock = settle_params(mode, model, pump, guess, 1e-9 + 6.5 / REFERENCE, max_step, trtol)
    spice.run("settle.sp", folder / "place", params, levels=levels, may_fail=QUIET)
    table, _, _, _ = settle_table(folder / "place", vdd, params["tenable"])
    first = table["phase_error"][0]
    if numpy.isnan(first):
        raise LockError("no feedback edge in the first compared cycle of the placing run")
    offset = (guess + (first - SETTLE_ERROR) * REFERENCE) % 1.0

    params, vlock = settle_params(mode, model, pump, offset, stop, max_step, trtol)
    spice.run("settle.sp", folder / "run", params, levels=levels, may_fail=QUIET)
    table, run_time, vtune, watched = settle_table(folder / "run", vdd, params["tenable"], SETTLE_WINDOW)
    if watched["band"] != model["band"]:
        raise LockError(f"pll_ctrl started on band {watched['band']}, the run's band is {model['band']}")
    verdict = lock.settled(table, since=run_time[-1] - SETTLE_WINDOW)
    write_record(folder, table, mode, model, pump, params["vstart"], verdict["final_phase_error"])
    tone = settle_tone(table, run_time, vtune, model)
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
        "settle_run_us": float(run_time[-1]) * 1e6,
        "settle_points": int(run_time.size),
        "settle_max_step_ps": max_step * 1e12,
        "settle_trtol": trtol,
        **tone,
        "settle_pump_code": pump,
        "settle_band": model["band"],
    }


# The oscillator's bias nodes settle for tens of nanoseconds after the kick, and its frequency
# with them. The verdict takes the free-running feedback edges from a settling curve fitted to
# the oscillator's open-loop edges, so the loop need not wait until that drift has gone.
TEN_CYCLE_OPEN = 35e-9
TEN_CYCLE_FIT_FROM = 20e-9
TEN_CYCLE_FIT_RMS = 0.2e-12
TEN_CYCLE_AHEAD = 3e-9
TEN_CYCLE_CONTROL = 5e-12


def ten_cycle_params(mode, model, pump, step, detector=1):
    plan = MODES[mode]
    values = codes(mode, model, pump)
    vlock = lock_voltage(model, plan.target_hz)
    values.update(vstart=vlock, step=step, topen=TEN_CYCLE_OPEN, tmax=plan.max_step_s,
                  swing=plan.kick_swing, detector=detector, ahead=TEN_CYCLE_AHEAD)

    # The first compared reference edge comes up to one period after the wait, and the tenth
    # cycle needs half a period and the feedback's lead behind its edge.
    values["tstop"] = values["topen"] + TEN_CYCLE_AHEAD + 10.5 / REFERENCE + 0.5e-9
    return values


def predicted_correction(mode, model, pump, blocks, vlock, step, cycles):
    """Correction of a phase step after some reference cycles, by the loop equations."""
    from model import loop_equations
    loop = loop_equations.Loop(kvco_hz_v=abs(gain(model, vlock)),
                               icp_a=pump * blocks["unit_a"],
                               r_ohm=blocks["r_ohm"], c1_f=blocks["c1_f"], c2_f=blocks["c2_f"],
                               ratio=MODES[mode].ratio, fref_hz=REFERENCE)
    return loop_equations.predicted_correction(loop, step, cycles)


def ten_cycle_run(folder, mode, fitted, chosen, detector=1):
    """Every block in transistors, started in lock with the feedback 300 ps late, for ten reference
    cycles of a true 240 MHz reference. Returns what the deck printed. With detector=0 the
    detector is never enabled, so the pump stays off (the control run)."""
    model = oscillator(mode, fitted, chosen["band"])
    params = ten_cycle_params(mode, model, chosen["pump"], TEN_CYCLE_STEP, detector)
    printed = spice.run("tencycle.sp", Path(folder), params, levels=TRANSISTOR_LEVELS, may_fail=QUIET)
    if not printed.get("period", 0) > 0:
        raise LockError("the ten-cycle run printed no free-running feedback period")
    if not printed.get("enable_delay", 0) > TEN_CYCLE_OPEN:
        raise LockError("the ten-cycle run printed no detector enable time after the open-loop part")
    return printed


def ten_cycle(folder, mode, lock_error, blocks, fitted, chosen, printed, detector=1):
    """Verdict of a ten-cycle run. The step is taken from the static phase error that the
    settling run of the same mode ended with (lock_error)."""
    folder = Path(folder)
    pump = chosen["pump"]
    model = oscillator(mode, fitted, chosen["band"])
    vstart = lock_voltage(model, MODES[mode].target_hz)
    found, table, free = ten_cycle_figures(
        folder, mode, lock_error, gain(model, vstart),
        lambda cycles, step: predicted_correction(mode, model, pump, blocks, vstart, step, cycles),
        blocks, printed["enable_delay"], detector)

    # The model's reference is ideal, so it gets the free-running period against the reference
    # that the detector saw, whose receiver delay still moves a little.
    write_record(folder, table, mode, model, pump, vstart, lock_error, free_period_s=free["against_reference"])
    found["tc_free_mhz"] = 1e-6 / free["feedback_period"]
    found["tc_fit_offset_pct"] = 100 * (1 / (free["feedback_period"] * REFERENCE) - 1)
    return found


def ten_cycle_control(folder, mode, lock_error, blocks, fitted, chosen):
    """Ten-cycle run with the pump held off by a detector that is never enabled. Its correction
    is what the free-running drift leaves after the verdict has taken it off, and must stay within
    TEN_CYCLE_CONTROL of zero."""
    printed = ten_cycle_run(folder, mode, fitted, chosen, detector=0)
    found = ten_cycle(folder, mode, lock_error, blocks, fitted, chosen, printed, detector=0)
    found["tc_control_ok"] = int(abs(found["tc_correction_ps"]) <= TEN_CYCLE_CONTROL * 1e12)
    return found


def free_running(run_time, p_p, p_n, table, start, ratio):
    """Free-running growth of the phase error in each compared cycle (s), and the settling fit
    (sim.lock.settling_fit) to the oscillator's edges from TEN_CYCLE_FIT_FROM to the detector
    enable (start). The fit also carries the mean free-running feedback period over the compared
    cycles (feedback_period) and the same against the measured reference (against_reference).

    Each feedback edge is taken as ratio oscillator cycles after the last, and the reference
    edges as measured, so a receiver delay that still moves is taken off as well."""
    edges = lock.oscillator_edges(run_time, p_p, p_n)
    open_loop = edges[(edges >= TEN_CYCLE_FIT_FROM) & (edges < start)]
    periods = numpy.diff(open_loop)
    if periods.size and numpy.ptp(periods) > 0.2 * numpy.median(periods):
        raise LockError("the oscillator's open-loop edges are not one a cycle")
    fitted = lock.settling_fit(open_loop)
    if fitted["rms"] > TEN_CYCLE_FIT_RMS:
        raise LockError(f"the settling curve misses the open-loop edges by {fitted['rms'] * 1e12:.2f} ps rms")

    # oscillator edge number of the first compared feedback edge, counted from the fit's first
    feedback = table["ref_edges"] + table["phase_error"]
    if not numpy.isfinite(feedback[0]):
        raise LockError("no feedback edge in the first compared cycle")
    before = numpy.searchsorted(edges, feedback[0]) - 1
    fraction = (feedback[0] - edges[before]) / (edges[before + 1] - edges[before])
    first = numpy.searchsorted(edges, open_loop[0])
    number = before - first + fraction + ratio * numpy.arange(feedback.size)
    free = lock.settling_edges(fitted, number)
    drift = numpy.diff(free) - numpy.diff(table["ref_edges"])
    fitted.update(feedback_period=float((free[-1] - free[0]) / (free.size - 1)),
                  against_reference=float(1 / REFERENCE + numpy.mean(drift)))
    return drift, fitted


def ten_cycle_figures(folder, mode, lock_error, slope, predict, blocks, enable_at, detector=1):
    """Lock figures from the waveforms of a ten-cycle run, the compared cycles and the
    free-running figures (free_running).

    predict gives the loop equations' correction of a step after a number of reference cycles,
    and enable_at is the time the deck printed for the detector enable (detector=0 in a control
    run, where the enable never rises)."""
    ratio = MODES[mode].ratio
    vdd = spice.corner()["vdd"]
    run_time, (ref, fb, p_p, p_n, vtune, vint, supply, enable) = spice.read_wrdata(folder / "tencycle.dat")

    # detector enable, 25 ps into its 50 ps edge
    if detector:
        enabled = lock.logic_edges(run_time, enable, vdd)
        if enabled.size != 1 or abs(enabled[0] - enable_at - 25e-12) > 50e-12:
            raise LockError(f"detector enabled {enabled.size} times, not once at {enable_at * 1e9:.3f} ns")
        start = enabled[0]
    else:
        if numpy.max(enable) > 0.2 * vdd:
            raise LockError("the detector enable rose in a control run")
        start = enable_at + 25e-12

    table = lock.cycle_table(lock.logic_edges(run_time, ref, vdd), lock.logic_edges(run_time, fb, vdd),
                             start, run_time[-1])
    if table["phase_error"].size < 10:
        raise LockError(f"only {table['phase_error'].size} whole reference cycles after the step")
    fb_edges = lock.logic_edges(run_time, fb, vdd)
    fb_edges = fb_edges[(fb_edges > table["bounds"][0, 0]) & (fb_edges < table["bounds"][-1, 1])]
    osc_per_fb = lock.cycles_between(lock.oscillator_edges(run_time, p_p, p_n), fb_edges)
    charge = lock.filter_charge(run_time, vtune, vint, blocks["c1_f"], blocks["c2_f"], table["bounds"])
    drift, free = free_running(run_time, p_p, p_n, table, start, ratio)
    sign = 1 if slope > 0 else -1
    error = table["phase_error"]
    predicted = predict(error.size - 1, abs(error[0] - lock_error))
    verdict = lock.step_verdict(table, osc_per_fb, charge, ratio, gain_sign=sign, lock_error=lock_error,
                                drift=drift, predicted=predicted)
    power = lock.average_power(run_time, supply, vdd, table["bounds"][0, 0], table["bounds"][-1, 1])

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
        "tc_drift_ps": float(numpy.sum(drift)) * 1e12,
        "tc_settling_tau_ns": free["tau"] * 1e9,
        "tc_correction_ps": verdict["correction"] * 1e12,
        "tc_predicted_ps": predicted * 1e12,
        "power_mw": float(power) * 1e3,
    }
    return found, table, free


def write_record(folder, table, mode, model, pump, vtune_start, lock_error, **extra):
    """Per-cycle record of a run, for the comparison with the loop model (sim.model.deviation)."""
    record = {"ref_edge_s": table["ref_edges"].tolist(), "phase_error_s": table["phase_error"].tolist(),
              "vtune_start_v": vtune_start, "band": model["band"], "pump": pump,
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
    run, workdir, mode, fitted, chosen = job
    began = report(mode, run)
    if run == "settling":
        found = settle(Path(workdir) / f"settle_{mode}", mode, fitted, chosen)
    else:
        found = ten_cycle_run(Path(workdir) / f"tencycle_{mode}", mode, fitted, chosen)
    report(mode, run, began)
    return found, (time.time() - began) / 60


def lock_runs(workdir, modes, blocks, fitted, stored):
    """Settling and ten-cycle runs of the modes on the band and pump codes that pll_ctrl stored
    (stored, by mode), all side by side, then each mode's verdict.

    The ten-cycle run does not wait for the settling run: its verdict takes the step from the
    static error that the settling run ended with, a few picoseconds, so they run together."""
    workdir = Path(workdir)
    jobs = [(run, workdir, mode, fitted, stored[mode]) for mode in modes for run in ("settling", "ten-cycle")]
    done = dict(zip([(run, mode) for run, _, mode, _, _ in jobs], spice.parallel(_run_job, jobs, count=len(jobs))))
    results = {}
    for mode in modes:
        settling, settle_minutes = done["settling", mode]
        printed, ten_minutes = done["ten-cycle", mode]
        stepped = ten_cycle(workdir / f"tencycle_{mode}", mode, static_error(settling), blocks, fitted,
                            stored[mode], printed)
        found = {**settling, **stepped, "settle_minutes": settle_minutes, "tc_minutes": ten_minutes}
        found["locked"] = int(settling["settle_locked"] == 1 and stepped["tc_locked"] == 1)
        results[mode] = {f"{mode}_{key}": value for key, value in found.items()}
    return results


# whole loop in transistors

def full(folder, mode, fitted, chosen):
    """Whole loop in transistors from the settling run's start, to settled lock."""
    folder = Path(folder)
    model = oscillator(mode, fitted, chosen["band"])
    vdd = spice.corner()["vdd"]
    params = ten_cycle_params(mode, model, chosen["pump"], SETTLE_ERROR)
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
    parser.add_argument("--control", action="store_true",
                        help="ten-cycle run with the pump held off, whose correction must read near zero")
    options = parser.parse_args(argv[1:])
    problem = spice.check_corner(spice.corner_name())
    if problem:
        print(problem, file=sys.stderr)
        return 2
    mode = options.mode
    folder = spice.workdir() / "loop"
    print(f"corner = {spice.corner_name()}")
    fitted, pumped, params, stored = calibrated(folder, max(2, (os.cpu_count() or 2) // 3))
    print(f"{mode}_stored_band = {stored[mode]['band']}")
    print(f"{mode}_stored_pump = {stored[mode]['pump']}")
    blocks = corner_blocks(pumped)
    if options.full:
        found = full(folder / f"full_{mode}", mode, fitted, stored[mode])
        locked = found[f"{mode}_full_locked"]
    elif options.control:
        # The static error only sets the step's sign here, so the control run takes it as zero.
        found = ten_cycle_control(folder / f"control_{mode}", mode, 0.0, blocks, fitted, stored[mode])
        for key, value in found.items():
            print(f"{mode}_{key} = {value:.6g}")
        print(f"control {mode}: {'pass' if found['tc_control_ok'] == 1 else 'fail'}")
        return 0 if found["tc_control_ok"] == 1 else 1
    else:
        found = lock_runs(folder, [mode], blocks, fitted, stored)[mode]
        locked = found[f"{mode}_locked"]
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"lock {mode}: {'yes' if locked == 1 else 'no'}")
    return 0 if locked == 1 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
