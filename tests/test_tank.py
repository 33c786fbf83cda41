import numpy as np
import pytest

from model.tank import DESIGN, Tank, mode_selection, replace, resonances, sweep_grid


def parallel_rlc(frequency, r, l, c):
    omega = 2 * np.pi * frequency
    return 1 / (1 / r + 1j * omega * c + 1 / (1j * omega * l))


def test_single_lc_resonance_and_q():
    grid = sweep_grid(3000)
    r, l, c = 800.0, 3.2e-9, 340e-15
    found = resonances(grid, parallel_rlc(grid, r, l, c))
    assert len(found) == 1
    f0, magnitude, q = found[0]
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(l * c)), rel=1e-3)
    assert magnitude == pytest.approx(r, rel=1e-2)
    assert q == pytest.approx(r * np.sqrt(c / l), rel=0.03)


def test_coupled_pair_matches_two_resonance_formula():
    l1, l2, k = 3.2e-9, 2.0e-9, 0.78
    c1, c2 = 300e-15, 120e-15
    lossless = Tank(l1=l1, l2=l2, k=k, q=1e7, cc=1e-30, sec=2 * c2, switch_off=0.0,
                    pri=2 * c1, bank_lsb=1e-30, var_max=1e-30, var_min=1e-30, code=0)
    grid = sweep_grid(6000)
    found = [f for f, _, _ in resonances(grid, lossless.z_diff(grid))]
    a, b = l1 * c1, l2 * c2
    root = np.sqrt((a - b) ** 2 + 4 * k * k * a * b)
    expected = sorted(np.sqrt((a + b + s * root) / (2 * a * b * (1 - k * k))) / (2 * np.pi)
                      for s in (-1, 1))
    assert len(found) == 2
    assert found == pytest.approx(expected, rel=2e-3)


def two_peaks(frequency, low_r, high_r):
    return (parallel_rlc(frequency, low_r, 3.2e-9, 343e-15)
            + parallel_rlc(frequency, high_r, 1.25e-9, 343e-15))


@pytest.mark.parametrize("low_r, high_r", [(900.0, 300.0), (300.0, 900.0)])
def test_mode_selection_takes_the_wanted_peak_in_either_order(low_r, high_r):
    grid = sweep_grid(4000)
    impedance = two_peaks(grid, low_r, high_r)
    _, low_selection, _, single = mode_selection(grid, impedance, "lo")
    _, high_selection, _, _ = mode_selection(grid, impedance, "hi")
    assert not single
    assert low_selection == pytest.approx(20 * np.log10(low_r / high_r), abs=1.5)
    assert high_selection == pytest.approx(20 * np.log10(high_r / low_r), abs=1.5)


def test_single_resonance_reads_forty_db():
    grid = sweep_grid(2000)
    impedance = parallel_rlc(grid, 300.0, 1.25e-9, 343e-15)
    _, selection, window, single = mode_selection(grid, impedance, "hi")
    assert single and selection == 40.0
    assert window > 6


def test_damped_mode_without_a_phase_crossing_sets_the_selection():
    grid = sweep_grid(4000)
    damped = parallel_rlc(grid, 40.0, 0.3e-9, 375e-15)
    impedance = parallel_rlc(grid, 900.0, 3.2e-9, 343e-15) + damped
    _, selection, _, single = mode_selection(grid, impedance, "lo")
    near = (grid > 12e9) & (grid < 18e9)
    expected = 20 * np.log10(900.0 / np.max(np.abs(impedance[near])))
    assert single
    assert selection == pytest.approx(expected, abs=0.3)
    assert selection < 40


def test_garbled_input_raises():
    grid = sweep_grid(100)
    with pytest.raises(ValueError):
        resonances(grid, np.ones(50))
    with pytest.raises(ValueError):
        resonances(grid[::-1], parallel_rlc(grid[::-1], 500, 3.2e-9, 340e-15))
    with pytest.raises(ValueError):
        mode_selection(grid, np.full(grid.size, 50.0 + 0j), "lo")


def test_design_lands_near_the_targets():
    grid = sweep_grid(800)
    for mode, target in (("lo", 4.8e9), ("hi", 7.68e9)):
        middle = replace(DESIGN, mode=mode, code=16)
        f0 = mode_selection(grid, middle.z_diff(grid), mode)[0][0]
        assert f0 == pytest.approx(target, rel=0.06)
