import numpy as np
import pytest

from model.tank import Tank, resonances, sweep_grid
from sim import bank


def binary_table(c0=44e-15, lsb=4.4e-15, carry=None, q=40.0):
    """A bank of c0 plus lsb a code, with the step into code `carry` twice the others."""
    table = {}
    for code in range(32):
        table[code] = (c0 + lsb * code + (lsb if carry is not None and code >= carry else 0.0), q)
    return table


def write(path, table, order=range(32)):
    path.write_text("code c_f q\n" + "".join(f"{code} {table[code][0]:.6e} {table[code][1]:g}\n" for code in order))
    return path


def test_table_read_back_in_either_order(tmp_path):
    table = binary_table(carry=16)
    rising = bank.read_table(write(tmp_path / "rising.dat", table))
    falling = bank.read_table(write(tmp_path / "falling.dat", table, order=range(31, -1, -1)))
    assert rising == falling
    assert rising[16][0] == pytest.approx(table[16][0], rel=1e-6)


def test_steps_known_answer():
    found = bank.steps(binary_table(carry=16))
    mean = (4.4e-15 * 31 + 4.4e-15) / 31
    assert found["step_max_ratio"] == pytest.approx(8.8e-15 / mean)
    assert found["step_min_ratio"] == pytest.approx(4.4e-15 / mean)
    assert found["step_max_to"] == 16
    even = bank.steps(binary_table())
    assert even["step_max_ratio"] == pytest.approx(1.0)
    with pytest.raises(bank.BankError):
        bank.steps({code: (44e-15, 40.0) for code in range(32)})


def test_missing_repeated_or_garbled_code_fails(tmp_path):
    table = binary_table()
    cases = {
        "missing": "code c_f q\n" + "".join(f"{c} {table[c][0]} 40\n" for c in range(31)),
        "twice": "code c_f q\n" + "".join(f"{c} {table[c][0]} 40\n" for c in list(range(32)) + [5]),
        "garbled": "code c_f q\n" + "".join(f"{c} {table[c][0]} 40\n" for c in range(31)) + "31 nan? 40\n",
        "outside": "code c_f q\n" + "".join(f"{c} {table[c][0]} 40\n" for c in range(32)) + "32 1e-14 40\n",
        "headless": "".join(f"{c} {table[c][0]} 40\n" for c in range(32)),
        "negative": "code c_f q\n" + "".join(f"{c} {table[c][0] if c != 3 else -1e-15} 40\n" for c in range(32)),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        with pytest.raises(bank.BankError):
            bank.read_table(path)
    with pytest.raises(bank.BankError):
        bank.read_table(tmp_path / "none.dat")


def low_resonance(tank):
    grid = sweep_grid(4000)
    found = resonances(grid, tank.z_diff(grid))
    return min(found, key=lambda item: abs(np.log(item[0] / 4.8e9)))


def test_tank_takes_the_measured_bank():
    """A flat table holds the tank still across codes; a larger capacitance lowers it, as the
    same capacitance added to the primary does; a lower Q lowers the tank's Q."""
    flat = bank.per_code({code: (100e-15, 1e6) for code in range(32)})
    first = low_resonance(Tank(bank=flat, code=0))
    assert low_resonance(Tank(bank=flat, code=31))[0] == pytest.approx(first[0], rel=1e-6)
    larger = bank.per_code({code: (140e-15, 1e6) for code in range(32)})
    shifted = low_resonance(Tank(bank=larger, code=0))
    # 40 fF differential is 80 fF a side to ground
    same = low_resonance(Tank(bank=flat, code=0, pri=Tank().pri + 80e-15))
    assert shifted[0] < first[0]
    assert shifted[0] == pytest.approx(same[0], rel=1e-3)
    lossy = bank.per_code({code: (100e-15, 10.0) for code in range(32)})
    assert low_resonance(Tank(bank=lossy, code=0))[2] < first[2]
