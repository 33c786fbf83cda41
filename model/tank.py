"""Four-node admittance of the dual-mode tank, its resonances and the design table."""

import argparse
import itertools
from dataclasses import dataclass, replace

import numpy as np

TARGETS = {"lo": (4.70e9, 4.90e9), "hi": (7.52e9, 7.84e9)}
TARGET_MARGIN = 0.03
MIN_OVERLAP = 0.30
CENTRE = 6.0e9
BANK_TABLE_HZ = 4.8e9
SWEEP = (1e9, 25e9)


def flat_q_split(q):
    """Series and shunt loss that hold Q within 2.1 % of q from 4.5 to 8 GHz.

    With equal shares at 6 GHz, 1/Q moves as (6/f + f/6) / 2, which is 4.2 % up at the band
    edges, so the coil is given 2.1 % more Q at 6 GHz than its nominal."""
    edge = 0.5 * (CENTRE / 4.5e9 + 4.5e9 / CENTRE)
    return q * np.sqrt(edge), 0.5, CENTRE


@dataclass(frozen=True)
class Tank:
    """Element values of the tank as the core sees it (farads, henries, ohms).

    Capacitances are per side, to ground or to the other winding. mim scales every MIM
    capacitor, so the corner sweep moves Cc, the bank and the varactor coupling. The
    defaults were fitted to the oscillator bench at tt before the bank was drawn; with the drawn
    bank the blocks bench measures the band plan, and `bank` takes the bank's own table."""

    l1: float = 3.2e-9
    l2: float = 2.0e-9
    k: float = 0.78
    q: float = 11.0
    split: str = "flat"
    # coupling and secondary
    cc: float = 60e-15
    sec: float = 130e-15
    switch_ron: float = 2.5
    switch_off: float = 120e-15
    switch_on: float = 200e-15

    # primary: core devices, divider input and wiring, then the bank and varactor
    pri: float = 376e-15
    bank_lsb: float = 9.55e-15
    bank_ron_lsb: float = 160.0
    bank_off_ratio: float = 0.12
    var_max: float = 93e-15
    var_min: float = 20e-15
    var_coupling: float = 150e-15
    var_width: float = 0.25
    mim: float = 1.0
    # The bank measured per code at the corner (sim.bank.read_table: differential capacitance
    # and Q at 4.8 GHz of each code), in place of the binary units above where it is given.
    bank: tuple | None = None
    mode: str = "lo"
    code: int = 0
    vtune: float = 0.6
    reference: float | None = None

    def coil_loss(self, inductance, frequency):
        """Series and shunt resistance of one coil for this corner and split."""
        if self.split == "flat":
            q, shunt, centre = flat_q_split(self.q)
        else:
            shunt = {"series": 0.0, "shunt40": 0.4}[self.split]
            q = self.q
            centre = self.reference or sum(TARGETS[self.mode]) / 2
        omega = 2 * np.pi * centre
        series = (1 - shunt) * omega * inductance / q
        parallel = omega * inductance * q / shunt if shunt else np.inf
        return series, parallel

    def varactor(self):
        """Large-signal varactor capacitance per side, falling with vtune about 0.6 V."""
        swing = 0.5 * (1 + np.tanh((0.6 - self.vtune) / self.var_width))
        return self.var_min + (self.var_max - self.var_min) * swing

    def admittance(self, frequency):
        """Nodal admittance (p_p, p_n, s_p, s_n) at each frequency, shape (n, 4, 4)."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        omega = 2 * np.pi * frequency
        y = np.zeros((frequency.size, 4, 4), dtype=complex)

        def between(a, b, value):
            y[:, a, a] += value
            y[:, b, b] += value
            y[:, a, b] -= value
            y[:, b, a] -= value

        def to_ground(a, value):
            y[:, a, a] += value

        # coupled coils, dots at p_p and s_p
        r1, p1 = self.coil_loss(self.l1, frequency)
        r2, p2 = self.coil_loss(self.l2, frequency)
        mutual = self.k * np.sqrt(self.l1 * self.l2)
        branch = np.empty((frequency.size, 2, 2), dtype=complex)
        branch[:, 0, 0] = r1 + 1j * omega * self.l1
        branch[:, 1, 1] = r2 + 1j * omega * self.l2
        branch[:, 0, 1] = branch[:, 1, 0] = 1j * omega * mutual
        incidence = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]])
        y += incidence @ np.linalg.inv(branch) @ incidence.T
        between(0, 1, 1 / p1)
        between(2, 3, 1 / p2)

        # coupling capacitors
        cc = self.cc * self.mim
        between(0, 2, 1j * omega * cc)
        between(1, 3, 1j * omega * cc)

        # secondary and mode switch
        for node in (2, 3):
            to_ground(node, 1j * omega * self.sec)
        if self.mode == "hi":
            between(2, 3, 1 / self.switch_ron)
            for node in (2, 3):
                to_ground(node, 1j * omega * self.switch_on)
        else:
            for node in (2, 3):
                to_ground(node, 1j * omega * self.switch_off)

        # primary: core, bank, varactor
        for node in (0, 1):
            to_ground(node, 1j * omega * self.pri)
        if self.bank is not None:
            # a series R and C with the measured Q at the table's frequency
            capacitance, quality = self.bank[self.code]
            resistance = 1 / (2 * np.pi * BANK_TABLE_HZ * capacitance * quality)
            between(0, 1, 1 / (resistance + 1 / (1j * omega * capacitance)))
        else:
            for bit in range(5):
                weight = 2 ** bit
                unit = self.bank_lsb * weight * self.mim
                if self.code >> bit & 1:
                    impedance = 2 / (1j * omega * unit) + self.bank_ron_lsb / weight
                    between(0, 1, 1 / impedance)
                else:
                    between(0, 1, 1j * omega * unit * self.bank_off_ratio / 2)
        series = 1 / (1 / self.varactor() + 1 / (self.var_coupling * self.mim))
        for node in (0, 1):
            to_ground(node, 1j * omega * series)
        return y

    def z_diff(self, frequency):
        """Differential impedance at the primary (p_p to p_n)."""
        drive = np.array([1, -1, 0, 0], dtype=complex)
        y = self.admittance(frequency)
        voltage = np.linalg.solve(y, np.broadcast_to(drive, y.shape[:2])[..., None])[..., 0]
        result = voltage[:, 0] - voltage[:, 1]
        return result if np.ndim(frequency) else result[0]


def resonances(frequency, impedance):
    """Falling zero crossings of the phase of an impedance, with |Z| and Q at each.

    Q is half the frequency times the phase slope there. Returns a list of
    (frequency, |Z|, Q) sorted by frequency."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != impedance.shape:
        raise ValueError("resonances need matching 1-D frequency and impedance arrays")
    if not np.all(np.isfinite(impedance)) or not np.all(np.diff(frequency) > 0):
        raise ValueError("resonances need finite impedance on a rising frequency grid")
    phase = np.angle(impedance)
    found = []
    for index in np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]:
        if phase[index] - phase[index + 1] > np.pi:
            continue
        share = phase[index] / (phase[index] - phase[index + 1])
        f0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
        magnitude = np.interp(f0, frequency[index:index + 2], np.abs(impedance[index:index + 2]))
        low, high = max(index - 1, 0), min(index + 2, frequency.size - 1)
        slope = (phase[high] - phase[low]) / (frequency[high] - frequency[low])
        found.append((f0, magnitude, -0.5 * f0 * slope))
    return found


def local_peaks(frequency, impedance):
    """Local maxima of |Z| inside the sweep, as (frequency, |Z|)."""
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    inside = np.nonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:]))[0] + 1
    return [(float(frequency[index]), float(magnitude[index])) for index in inside]


def mode_selection(frequency, impedance, mode):
    """Wanted resonance, selection in dB and window ratio in dB for a mode.

    The wanted resonance is the one nearest the mode's target. Selection is its |Z| over the
    largest other local maximum of |Z| in the sweep, which also finds a damped mode whose phase
    never crosses zero, and 40 dB where there is none. The window ratio is its |Z| over the
    largest |Z| within 10 % of the other mode's target."""
    found = resonances(frequency, impedance)
    if not found:
        raise ValueError("no resonance in the sweep")
    target = sum(TARGETS[mode]) / 2
    wanted = min(found, key=lambda item: abs(np.log(item[0] / target)))
    single = len(found) == 1

    # the wanted resonance's own peak is the local maximum nearest it
    peaks = local_peaks(frequency, impedance)
    if peaks:
        own = min(peaks, key=lambda item: abs(np.log(item[0] / wanted[0])))
        peaks.remove(own)
    selection = 40.0 if not peaks else 20 * np.log10(wanted[1] / max(p[1] for p in peaks))

    other = sum(TARGETS["hi" if mode == "lo" else "lo"]) / 2
    window = (frequency > 0.9 * other) & (frequency < 1.1 * other)
    if not np.any(window):
        raise ValueError("the sweep does not reach the other mode's window")
    ratio = 20 * np.log10(wanted[1] / np.max(np.abs(impedance[window])))
    return wanted, selection, ratio, single


def sweep_grid(points=2400):
    return np.geomspace(*SWEEP, points)


def wanted_resonance(tank, grid=None):
    grid = sweep_grid() if grid is None else grid
    return mode_selection(grid, tank.z_diff(grid), tank.mode)


def band_figures(tank, grid=None):
    """Frequencies of every code at vtune 0.3, 0.6 and 0.9, edges, step and overlap."""
    table = np.empty((32, 3))
    for code in range(32):
        for column, vtune in enumerate((0.3, 0.6, 0.9)):
            wanted = wanted_resonance(replace(tank, code=code, vtune=vtune), grid)[0]
            table[code, column] = wanted[0]
    steps = table[:-1, 1] - table[1:, 1]
    overlap = (table[1:, 2] - table[:-1, 0]) / steps
    return {"table": table, "fmin": table[:, 0].min(), "fmax": table[:, 2].max(),
            "overlap": overlap.min(), "worst_pair": int(np.argmin(overlap))}


def corner_cases(tank):
    """Every combination of coil Q, MIM spread and loss split that the tank must hold."""
    for q, mim, split in itertools.product((10.0, 12.0), (0.9, 1.1), ("series", "shunt40")):
        yield f"Q{q:g} mim{mim:+.0%} {split}", replace(tank, q=q, mim=mim, split=split)


def design_table(tank, cases=None):
    grid = sweep_grid(1200)
    rows = []
    cases = cases or [("nominal", tank)] + list(corner_cases(tank))
    for name, case in cases:
        for mode in ("lo", "hi"):
            modal = replace(case, mode=mode)
            bands = band_figures(modal, grid)
            low, high = TARGETS[mode]
            margin_low = 1 - bands["fmin"] / low
            margin_high = bands["fmax"] / high - 1
            middle = replace(modal, code=16)
            wanted, selection, window, single = wanted_resonance(middle, grid)
            rows.append({"case": name, "mode": mode, "fmin": bands["fmin"], "fmax": bands["fmax"],
                         "margin_low": margin_low, "margin_high": margin_high,
                         "overlap": bands["overlap"], "z": wanted[1], "q": wanted[2],
                         "selection": selection, "window": window, "single": single})
    return rows


def print_table(rows):
    print(f"{'case':26s} mode  fmin   fmax  below  above overlap   |Z|    Q   sel_dB win_dB")
    for row in rows:
        flag = " single" if row["single"] else ""
        print(f"{row['case']:26s} {row['mode']:4s} {row['fmin'] / 1e9:5.3f} {row['fmax'] / 1e9:6.3f}"
              f" {row['margin_low']:6.1%} {row['margin_high']:6.1%} {row['overlap']:6.0%}"
              f" {row['z']:6.0f} {row['q']:5.2f} {row['selection']:6.1f} {row['window']:6.1f}{flag}")
    worst = min(min(r["margin_low"], r["margin_high"]) for r in rows)
    overlap = min(r["overlap"] for r in rows)
    print(f"worst target margin = {worst:.4f}")
    print(f"worst overlap = {overlap:.4f}")
    print(f"tank holds = {int(worst >= TARGET_MARGIN and overlap >= MIN_OVERLAP)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", action="store_true", help="nominal case only")
    parser.add_argument("--bank", metavar="FILE",
                        help="the bank per code from benches/bank_ac.sp (bank_ac.dat) in place of the "
                             "binary units; the table is of one corner, so the nominal case only")
    args = parser.parse_args()
    tank = DESIGN
    if args.bank:
        from sim import bank
        tank = replace(tank, bank=bank.per_code(bank.read_table(args.bank)))
    cases = [("nominal", tank)] if args.nominal or args.bank else None
    print_table(design_table(tank, cases))


DESIGN = Tank()

if __name__ == "__main__":
    main()
