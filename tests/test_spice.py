import pytest

from sim import spice

CASES = spice.ROOT / "tests" / "cases"


def test_figures_are_read_by_name():
    text = "tp                  =  2.879974e-11 targ=  4.387997e-10\nvb = 0.25\nnoise line\n"
    assert spice.parse_figures(text) == {"tp": 2.879974e-11, "vb": 0.25}


def test_garbled_value_is_not_a_figure():
    assert spice.parse_figures("vb = nan\nvb2 = 1.2.3x\n") == {}


def test_known_divider(tmp_path):
    figures = spice.run(CASES / "divider.sp", tmp_path / "run", params={"vin": 2.0})
    assert figures["vb"] == pytest.approx(0.5, rel=1e-6)
    assert "run_cpu_s" not in figures
    last = (tmp_path / "run" / "ngspice.log").read_text().splitlines()[-1]
    assert 0 <= spice.parse_figures(last)["run_cpu_s"] < 60


def test_a_busy_run_counts_its_own_cpu(tmp_path):
    spin = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nprint('x = 1')\n"
    (tmp_path / "spin.py").write_text(spin)
    code, out, _ = spice.measured_run(["python3", "spin.py"], tmp_path, None, 60)
    seconds = spice.parse_figures((tmp_path / "ngspice.log").read_text())["run_cpu_s"]
    assert code == 0 and out.strip() == "x = 1"
    assert 0.25 <= seconds < 1.0


def test_a_hung_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="timed out"):
        spice.measured_run(["sleep", "30"], tmp_path, None, 0.3)


def test_a_failing_tool_gives_its_code(tmp_path):
    code, _, _ = spice.measured_run(["python3", "-c", "raise SystemExit(3)"], tmp_path, None, 60)
    assert code == 3


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(CASES / "broken.sp", tmp_path / "run")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(CASES / "absent.sp", tmp_path / "run")


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("CORNER", "nokit")
    with pytest.raises(spice.SimulationError):
        spice.header_text()


@pytest.mark.parametrize("given, name", [("ss", "slow"), ("ff", "fast"), ("tt", "tt"), ("slow", "slow")])
def test_corner_names_of_the_specification(monkeypatch, given, name):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("CORNER", given)
    assert spice.corner_name() == name
    assert spice.corner()["name"] == name
    assert spice.check_corner(given) is None


def test_a_wrong_corner_gets_one_line(capsys):
    assert spice.main(["spice", "nokit"]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert "'nokit'" in lines[0] and "ss or slow" in lines[0] and "ff or fast" in lines[0]
    assert spice.main(["spice", "ff"]) == 0


RECOVERED = ("Warning: singular matrix:  check node xcp.bz\n\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\n")
STUCK = ("Warning: singular matrix:  check node xcp.bz\n\nNote: Starting dynamic gmin stepping\n"
         "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n")


def test_a_singular_matrix_that_stepping_solves_passes():
    assert spice.log_problems(RECOVERED) == []
    assert spice.log_problems(RECOVERED.replace("completed", "failed")) != []


def test_a_singular_matrix_that_stepping_leaves_fails():
    assert spice.log_problems(STUCK, ("stepping failed",)) == ["Warning: singular matrix:  check node xcp.bz"]
    assert "Warning: singular matrix:  check node xcp.bz" in spice.log_problems(STUCK)


def test_a_singular_matrix_in_the_transient_fails():
    log = "Warning: singular matrix:  check node a\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(spice.log_problems(log)) == 2
