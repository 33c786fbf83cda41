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
