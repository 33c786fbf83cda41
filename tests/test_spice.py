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


def signoff_run(monkeypatch, tmp_path, bench, netlist):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_benches_on_one_circuit_share_a_result(monkeypatch, tmp_path):
    made = []

    def make():
        made.append(1)
        return {"f_hz": [4.8e9, 0.1]}

    signoff_run(monkeypatch, tmp_path, "loop", "R1 a b 1k\n")
    first = spice.shared("fit", make)
    signoff_run(monkeypatch, tmp_path, "blocks", "R1 a b 1k\n")
    assert spice.shared("fit", make) == first
    assert len(made) == 1


def test_benches_on_other_circuits_do_not_share(monkeypatch, tmp_path):
    made = []
    signoff_run(monkeypatch, tmp_path, "loop", "R1 a b 1k\n")
    spice.shared("fit", lambda: made.append(1) or 1)
    signoff_run(monkeypatch, tmp_path, "blocks", "R1 a b 2k\n")
    spice.shared("fit", lambda: made.append(1) or 2)
    assert len(made) == 2


def test_outside_signoff_nothing_is_shared(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    made = []
    spice.shared("fit", lambda: made.append(1))
    spice.shared("fit", lambda: made.append(1))
    assert len(made) == 2
