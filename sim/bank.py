"""The bank's capacitance per code, as benches/bank_ac.sp writes it, and its steps."""

import math
from pathlib import Path

from model.tank import BANK_TABLE_HZ

CODES = 32


class BankError(ValueError):
    pass


def read_table(path):
    """Differential capacitance (F) and Q of every code, by code, from bank_ac.dat.

    The file has a header line and one `code c_f q` line a code, in any order; a garbled line,
    a code outside 0 to 31, a code given twice or a code missing fails."""
    path = Path(path)
    if not path.exists():
        raise BankError(f"no bank table {path}")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["code", "c_f", "q"]:
        raise BankError(f"{path}: no `code c_f q` header")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            code, capacitance, q = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError) as error:
            raise BankError(f"{path}:{number}: expected `code c_f q`, got {line!r}") from error
        if len(fields) != 3 or not 0 <= code < CODES:
            raise BankError(f"{path}:{number}: expected a code of 0 to {CODES - 1} and two numbers, got {line!r}")
        if code in table:
            raise BankError(f"{path}:{number}: code {code} given twice")
        if not (capacitance > 0 and q > 0 and math.isfinite(capacitance) and math.isfinite(q)):
            raise BankError(f"{path}:{number}: capacitance and Q must be positive")
        table[code] = (capacitance, q)
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise BankError(f"{path}: no code {', '.join(map(str, missing))}")
    return table


def steps(table):
    """Largest and smallest step from a code to the next over the mean step, and the code that
    the largest step goes to, as the bench prints them."""
    values = [table[code][0] for code in range(CODES)]
    mean = (values[-1] - values[0]) / (CODES - 1)
    if not mean > 0:
        raise BankError("the bank's capacitance does not rise from code 0 to 31")
    rises = [values[code] - values[code - 1] for code in range(1, CODES)]
    largest = max(rises)
    return {"step_max_ratio": largest / mean, "step_min_ratio": min(rises) / mean,
            "step_max_to": rises.index(largest) + 1}


def per_code(table):
    """The table as model.tank.Tank takes it: (capacitance, Q) of codes 0 to 31, at BANK_TABLE_HZ."""
    return tuple(table[code] for code in range(CODES))
