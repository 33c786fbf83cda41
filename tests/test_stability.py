import math
import shutil
import subprocess

import numpy
import pytest

from sim import spice, stability

POLE_HZ = 1e6


def three_poles(gain, sign=1.0, points=200):
    """Loop gain with three equal poles at 1 MHz, on a grid from 1 Hz to 10 GHz."""
    frequency = numpy.logspace(0, 10, 10 * points + 1)
    return frequency, sign * gain / (1 + 1j * frequency / POLE_HZ) ** 3


def three_pole_margins(gain):
    """Closed form: unity where (1 + x^2)^1.5 = gain, phase -180 at x = sqrt(3), |T| = gain / 8 there."""
    x = math.sqrt(gain ** (2 / 3) - 1)
    return x * POLE_HZ, 180 - 3 * math.degrees(math.atan(x)), 20 * math.log10(8 / gain)


# margins of known loops

@pytest.mark.parametrize("gain", [2.0, 4.0])
def test_margins_of_three_equal_poles(gain):
    unity_hz, pm_deg, gm_db = three_pole_margins(gain)
    found = stability.margins(*three_poles(gain))
    assert found["unity_hz"] == pytest.approx(unity_hz, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(pm_deg, abs=0.05)
    assert found["gm_db"] == pytest.approx(gm_db, abs=0.01)
    assert found["gm_hz"] == pytest.approx(math.sqrt(3) * POLE_HZ, rel=1e-3)


def test_gain_of_two_moves_both_margins():
    low, high = stability.margins(*three_poles(2.0)), stability.margins(*three_poles(4.0))
    assert low["gm_db"] - high["gm_db"] == pytest.approx(6.02, abs=0.01)
    assert low["pm_deg"] - high["pm_deg"] == pytest.approx(
        three_pole_margins(2.0)[1] - three_pole_margins(4.0)[1], abs=0.1)


def test_single_pole_margin_is_read_at_the_sweep_end():
    frequency = numpy.logspace(0, 10, 401)
    found = stability.margins(frequency, 1000 / (1 + 1j * frequency / 1e3))
    assert found["pm_deg"] == pytest.approx(90.06, abs=0.05)
    assert found["unity_hz"] == pytest.approx(1e6, rel=1e-3)
    assert found["gm_read"] == "sweep end"
    assert found["gm_db"] == pytest.approx(80.0, abs=0.1)


def crossing_three_times(first_phase, last_phase):
    """A gain that falls through unity at 1 MHz, rises through it at 3 MHz and falls again at 10 MHz."""
    frequency = numpy.logspace(0, 10, 1001)
    decades = numpy.log10(frequency)
    decibels = numpy.interp(decades, [0, 6, 6.2, 6.4, 6.6, 7, 7.2, 10], [60, 0, -3, -3, 3, 0, -3, -50])
    phase = numpy.interp(decades, [0, 5, 6, 6.477, 7, 8, 10], [0, -90, first_phase, -130, last_phase, -170, -300])
    return frequency, 10 ** (decibels / 20) * numpy.exp(1j * numpy.radians(phase))


def test_least_phase_margin_over_three_unity_crossings_in_either_order():
    for first, last, worst_hz in ((-150, -120, 1e6), (-120, -150, 1e7)):
        found = stability.margins(*crossing_three_times(first, last))
        assert found["unity_count"] == 3
        assert found["pm_deg"] == pytest.approx(30, abs=0.5)
        assert found["pm_hz"] == pytest.approx(worst_hz, rel=0.02)
        assert found["unity_hz"] == pytest.approx(1e6, rel=0.02)


def test_swapped_sign_is_refused():
    with pytest.raises(spice.SimulationError, match="positive feedback"):
        stability.margins(*three_poles(2.0, sign=-1.0))


def test_positive_loop_reads_its_gain_margin_at_dc():
    frequency = numpy.logspace(0, 10, 401)
    found = stability.margins(frequency, -0.5 / (1 + 1j * frequency / 1e6), positive=True)
    assert found["gm_db"] == pytest.approx(6.02, abs=0.01)
    assert found["gm_hz"] == pytest.approx(1.0)
    assert found["peak_db"] == pytest.approx(-6.02, abs=0.01)
    assert "pm_deg" not in found


def test_positive_loop_over_unity_or_of_the_other_sign_is_refused():
    frequency = numpy.logspace(0, 10, 401)
    with pytest.raises(spice.SimulationError, match="over unity"):
        stability.margins(frequency, -2 / (1 + 1j * frequency / 1e6), positive=True)
    with pytest.raises(spice.SimulationError, match="positive feedback starts"):
        stability.margins(frequency, 0.5 / (1 + 1j * frequency / 1e6), positive=True)


def test_loop_without_unity_crossing_fails():
    frequency = numpy.logspace(0, 10, 401)
    with pytest.raises(spice.SimulationError, match="no unity crossing"):
        stability.margins(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_garbled_loop_gain_fails():
    frequency, gain = three_poles(2.0, points=40)
    broken = gain.copy()
    broken[50] = numpy.nan
    with pytest.raises(spice.SimulationError):
        stability.margins(frequency, broken)
    with pytest.raises(spice.SimulationError):
        stability.margins(frequency[::-1], gain)
    with pytest.raises(spice.SimulationError):
        stability.margins(frequency[:5], gain[:5])
    with pytest.raises(spice.SimulationError):
        stability.margins(frequency, gain[:-1])


# double injection

def test_loop_gain_of_a_transconductor_into_a_resistor():
    # gm into ro on the driver side, RL on the load side: T = gm (ro || RL)
    gm, ro, rl = 2e-3, 50e3, 10e3
    voltage_ratio = gm * ro + ro / rl
    current_ratio = gm * rl + rl / ro
    assert stability.loop_gain(voltage_ratio, current_ratio) == pytest.approx(gm * ro * rl / (ro + rl))


DECK = """three-pole loop opened between a driver of 1 kohm and a load of 1 kohm with 318 pF
* driver side a, load side b
Vi a b dc 0 ac 0
Ii 0 b dc 0 ac 0
Rl b 0 1k
Cl b 0 318.31p
Eb1 n1 0 b 0 1
R1 n1 n2 1k
C1 n2 0 159.155p
Eb2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.155p
Ea x 0 n4 0 {gain}
Ro x a 1k
.control
op
alter vi acmag=1
ac dec 40 1 10g
wrdata voltage_injection.dat real(v(a)) imag(v(a)) real(v(b)) imag(v(b))
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 10g
wrdata current_injection.dat real(i(vi)) imag(i(vi))
.endc
.end
"""


def injected_loop(folder, gain):
    """The test deck run in folder, with the driver's gain: its loop gain is -gain/2 over three
    equal poles at 1 MHz, one of them from the driver's resistance into the load's."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (folder / "loop.sp").write_text(DECK.replace("{gain}", f"{gain:g}"))
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return stability.read_injections(folder)


def test_double_injection_reads_the_loaded_loop(tmp_path):
    frequency, gain = injected_loop(tmp_path, -4)
    exact = 2 / (1 + 1j * frequency / POLE_HZ) ** 3
    above_noise = frequency < 100 * POLE_HZ
    assert numpy.max(numpy.abs(gain / exact - 1)[above_noise]) < 1e-3
    unity_hz, pm_deg, gm_db = three_pole_margins(2.0)
    found = stability.margins(frequency, gain)
    assert found["unity_hz"] == pytest.approx(unity_hz, rel=5e-3)
    assert found["pm_deg"] == pytest.approx(pm_deg, abs=0.3)
    assert found["gm_db"] == pytest.approx(gm_db, abs=0.05)


def test_voltage_injection_alone_misreads_the_loaded_loop(tmp_path):
    injected_loop(tmp_path, -4)
    frequency, voltage = spice.read_wrdata(tmp_path / "voltage_injection.dat")
    voltage_ratio = -(voltage[0] + 1j * voltage[1]) / (voltage[2] + 1j * voltage[3])
    # The load's own admittance times the driver's resistance adds 1 + 2 s tau to the ratio.
    assert abs(voltage_ratio[0]) == pytest.approx(5.0, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        stability.margins(frequency, voltage_ratio)


def test_double_injection_of_a_positive_loop_is_refused(tmp_path):
    frequency, gain = injected_loop(tmp_path, 4)
    with pytest.raises(spice.SimulationError, match="positive feedback"):
        stability.margins(frequency, gain)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_missing_or_garbled_injection_files_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        stability.read_injections(tmp_path)
    (tmp_path / "voltage_injection.dat").write_text("1 0.5 1 0.1\n2 0.4 2 0.1\n")
    (tmp_path / "current_injection.dat").write_text("1 0.5 1 0.1\n2 0.4 2 0.1\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        stability.read_injections(tmp_path)
    (tmp_path / "current_injection.dat").write_text("")
    with pytest.raises(spice.SimulationError):
        stability.read_injections(tmp_path)


# kick

def kicked(rate_per_50ns, ring_hz=40e6, stop=820e-9, rest=0.6, size=0.02):
    time = numpy.linspace(0, stop, int(stop / 100e-12) + 1)
    after = numpy.clip(time - stability.KICK_AT, 0, None)
    decay = math.log(rate_per_50ns) / 50e-9
    wave = numpy.exp(decay * after) * (numpy.cos(2 * math.pi * ring_hz * after) if ring_hz else 1.0)
    return time, rest + size * numpy.where(time > stability.KICK_AT, wave, 0.0)


@pytest.mark.parametrize("rate", [0.5, 0.8, 1.6])
def test_kick_decay_of_a_known_ring(rate):
    decay, envelope = stability.kick_decay(*kicked(rate))
    assert decay == pytest.approx(rate, rel=0.03)
    assert 0.015 < envelope[0] < 0.035


def test_kick_decay_without_ringing():
    decay, _ = stability.kick_decay(*kicked(0.6, ring_hz=0))
    assert decay == pytest.approx(0.6, rel=0.01)


def test_slow_ring_is_read_over_whole_cycles():
    time, value = kicked(0.7, ring_hz=3e6, stop=2.02e-6)
    decay, _ = stability.kick_decay(time, value, period=1 / 3e6)
    assert decay == pytest.approx(0.7, rel=0.05)


def two_rates(first, second, switch=150e-9, stop=820e-9):
    """A 40 MHz ring decaying at one rate per 50 ns, then at another from switch after the kick."""
    time = numpy.linspace(0, stop, int(stop / 100e-12) + 1)
    after = numpy.clip(time - stability.KICK_AT, 0, None)
    exponent = numpy.where(after < switch, math.log(first) * after,
                           math.log(first) * switch + math.log(second) * (after - switch)) / 50e-9
    wave = numpy.exp(exponent) * numpy.cos(2 * math.pi * 40e6 * after)
    return time, 0.6 + 0.02 * numpy.where(time > stability.KICK_AT, wave, 0.0)


def test_kick_decay_takes_the_worst_window_in_either_order():
    for first, second in ((0.5, 0.8), (0.8, 0.5)):
        decay, _ = stability.kick_decay(*two_rates(first, second))
        assert decay == pytest.approx(0.8, rel=0.03)


def test_kick_that_settles_at_once_reads_small():
    decay, _ = stability.kick_decay(*kicked(1e-3))
    assert decay < 0.01


def test_bad_kick_records_fail(tmp_path):
    time, value = kicked(0.5)
    with pytest.raises(spice.SimulationError, match="moved the node"):
        stability.kick_decay(time, numpy.full_like(time, 0.6))
    broken = value.copy()
    broken[4000] = numpy.inf
    with pytest.raises(spice.SimulationError):
        stability.kick_decay(time, broken)
    with pytest.raises(spice.SimulationError, match="three"):
        stability.kick_decay(time[:1000], value[:1000])
    with pytest.raises(spice.SimulationError, match="three"):
        stability.kick_decay(time, value, period=400e-9)
    with pytest.raises(spice.SimulationError, match="missing"):
        stability.read_kick(tmp_path)


# opening a block

CELL = """* a follower
.subckt follower in out vdd vss
XM1 o1 out t vss sg13_lv_nmos w=1u l=1u
XM2 o1 in t vss sg13_lv_nmos
+ w=1u l=1u
XM3 out o1 vdd vdd sg13_lv_pmos w=2u l=1u
.ends follower
"""


def test_opened_copy_moves_only_the_named_pins():
    text = stability.opened(CELL, "follower", "o1", (("XM3", 1),), "load")
    lines = text.splitlines()
    assert lines[0] == ".subckt follower_open in out vdd vss o1 o1_open"
    assert "XM3 out o1_open vdd vdd sg13_lv_pmos w=2u l=1u" in lines
    assert "XM1 o1 out t vss sg13_lv_nmos w=1u l=1u" in lines
    assert "XM2 o1 in t vss sg13_lv_nmos w=1u l=1u" in lines
    assert lines[-1] == ".ends follower_open"


def test_opened_copy_orders_driver_then_load():
    text = stability.opened(CELL, "follower", "o1", (("XM1", 0), ("XM2", 0)), "driver")
    assert text.splitlines()[0] == ".subckt follower_open in out vdd vss o1_open o1"


def test_opened_at_a_port_adds_one_port():
    text = stability.opened(CELL, "follower", "out", (("xm1", 1),), "load")
    assert text.splitlines()[0] == ".subckt follower_open in out vdd vss out_open"


def test_opening_a_wrong_pin_or_device_fails():
    with pytest.raises(spice.SimulationError, match="pin"):
        stability.opened(CELL, "follower", "o1", (("XM3", 0),), "load")
    with pytest.raises(spice.SimulationError, match="no device"):
        stability.opened(CELL, "follower", "o1", (("XM9", 1),), "load")
    with pytest.raises(spice.SimulationError, match="subcircuits"):
        stability.opened(CELL, "leader", "o1", (("XM3", 1),), "load")


def test_every_loop_opens_in_the_schematics():
    text = spice.netlist_text()
    for loop in stability.LOOPS.values():
        lines = stability.opened(text, loop.cell, loop.node, loop.moved, loop.moved_side).splitlines()
        assert f"{loop.node}_open" in lines[0].split()[2:]
        assert sum(line.split().count(f"{loop.node}_open") for line in lines[1:-1]) == len(loop.moved)


def test_replica_opening_leaves_the_miller_path_on_the_load_side():
    loop = stability.LOOPS["cp_replica"]
    copy = stability.opened(spice.netlist_text(), "cp", loop.node, loop.moved, loop.moved_side)
    lines = {line.split()[0]: line for line in copy.splitlines()[1:-1] if line.strip() and line[0] != "*"}
    assert lines["XMA4"].split()[1] == "vbp_open"
    assert lines["XMRZ"].split()[2] == "vbp"
    assert lines["XMP5"].split()[2] == "vbp"


# worst over cases, rows

def result(pm, gm, decay, unity=5e6):
    return {"unity_hz": unity, "pm_hz": unity, "pm_deg": pm, "gm_db": gm, "kick_decay": decay,
            "peak_db": 40.0, "gm_read": "crossing"}


def test_worst_case_in_either_order():
    cases = [("code20_vtune032", result(70, 12, 0.2, 3e6)), ("code63_vtune072", result(50, 25, 0.6, 8e6))]
    for order in (cases, cases[::-1]):
        found = stability.figures("cp_replica", dict(order))
        assert found["cp_replica_pm_min_deg"] == 50
        assert found["cp_replica_unity_mhz"] == pytest.approx(8.0)
        assert found["cp_replica_gm_min_db"] == 12
        assert found["cp_replica_kick_decay_max"] == 0.6
        assert found["cp_replica_code20_vtune032_pm_deg"] == 70


def test_positive_loop_prints_no_phase_margin():
    cases = {"low": {**result(0, 5.6, 0.1), "peak_db": -5.6}, "high": {**result(0, 7.0, 0.2), "peak_db": -7.0}}
    found = stability.figures("bias_beta", cases)
    assert found["bias_beta_gm_min_db"] == 5.6
    assert found["bias_beta_below_unity_db"] == 5.6
    assert not any("pm" in key or "unity_mhz" in key for key in found)


def test_rows_of_the_configuration_and_their_misses(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "a_pm"\nfigure = "stability.cp_replica_pm_min_deg"\nmin = 45\n'
                      '[[spec]]\nname = "other"\nfigure = "blocks.lo_bw_min_mhz"\nmin = 2\n')
    rows = stability.rows(["cp_replica"], config)
    assert rows == [("a_pm", "cp_replica_pm_min_deg", 45, None)]
    assert spice.row_misses({"cp_replica_pm_min_deg": 50.0}, rows) == []
    assert spice.row_misses({"cp_replica_pm_min_deg": 17.6}, rows) == ["a_pm (cp_replica_pm_min_deg = 17.6)"]
    assert spice.row_misses({}, rows) == ["a_pm (no cp_replica_pm_min_deg)"]
    assert spice.row_misses({"cp_replica_pm_min_deg": float("nan")}, rows) == ["a_pm (no cp_replica_pm_min_deg)"]


def test_every_loop_has_rows_in_the_configuration():
    for name, loop in stability.LOOPS.items():
        figures = {figure for _, figure, _, _ in stability.rows([name])}
        assert f"{name}_gm_min_db" in figures
        assert (f"{name}_below_unity_db" if loop.positive else f"{name}_pm_min_deg") in figures
