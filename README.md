# mobius-duplex

mobius-duplex is an integer-N charge-pump PLL for IHP SG13G2 at 1.2 V. It is the transmit clock of a
serial-link PHY with lanes at 4.8 and 7.68 Gb/s. A 240 MHz reference is multiplied by 20 in the low mode
(4.8 GHz) or by 32 in the high mode (7.68 GHz), and a CML divide-by-2 hands the serializer a half-rate
clock of 2.4 or 3.84 GHz.

Both rates come from one class-B LC oscillator with a dual-mode tank. A secondary coil is coupled to the
primary magnetically (k = 0.78) and through a capacitor Cc on each side. The fourth-order tank has two
resonances, and a switch across the secondary picks the one with the larger impedance: open for 4.8 GHz,
closed for 7.68 GHz. With the switch closed the low resonance is gone, so the oscillator has only one
place to start.

```
 ref 240 MHz -> refbuf -> pfd -up/dn-> cp -> lpf - vtune -> vco_core <-> coils + bank (tank)
                           ^  | wide         ^ hold  |                 | 4.8 / 7.68 GHz
                           |  v              vmid    vtmon             v
                         div58 <- cml2cmos <- div2_cml (B) <- div2_cml (A) -> outbuf -> half-rate clock
                         (/5 or /8)                /2              /2
 bias: beta multiplier for the core, dividers and buffer; a vdd/R reference for the pump
```

RESULTS_TABLE

## Using it

Two commands do all the set-up and the main work:

| Command | What it does |
|---|---|
| `make loop` | Runs the loop at one corner and mode (defaults `CORNER=tt MODE=hi`; `CORNER` is tt, slow or fast, `MODE` lo or hi) and prints lock and each figure. `FULL=1` runs the whole loop in transistors to settled lock instead of the two-run form. |
| `make check` | The project's tests, then `signoff run` on every configuration in `signoff/`, then the pending list. CI runs this through `.ci/run`. |

Other targets: `make fit CORNER=ff` writes the oscillator gain per band and the mode frequencies to
`build/fit/`, and `make tank` prints the tank design table from the four-node model. `make model`,
`make budget`, `make bank` and `make datasheet` belong to parts that are not built yet and stop with
an error that says so.

## Requirements

The project needs these tools on the machine, beside the Python packages in `requirements.txt` that
`.ci/run` installs:

- `signoff`, the sign-off command. It runs the project's benches at the corners of the specification and
  holds each figure to the locked rows. Its last line is the verdict, and only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every failing item is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.

## Sign-off

`signoff/pll.toml` is the configuration. It includes `signoff/pll.limits.toml`, the locked rows of the
specification, copied unchanged. Every row or part that is not met or not built yet is listed in
`signoff/pending` with its measured figure and reason, and CI prints that list.

| Bench | Kind | Figures |
|---|---|---|
| `blocks` | command (`python3 -m model.bench blocks`) | band edges and overlap per mode, mode selection and window ratio, start-up, output swing and duty, reference spur |
| `loop` | command (`python3 -m model.bench loop`) | per mode, the settling run and the ten-cycle transistor run: lock, power |
| `pfd_cp` | deck, 20 mismatch samples | static phase error, worst of vtune 0.35, 0.6 and 0.85 V and of pump codes 28 and 13 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per leaf block, and the levels `vco` and `pll` |
| `benches/` | ngspice decks; `benches/behav/` holds the behavioural oscillator and dividers of the settling run |
| `model/` | tank equations, oscillator fit, lock measurement, bench runner |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | pytest tests, with the inputs we wrote in `tests/cases/` |
| `doc/` | design review, notes on design failures, plots |
