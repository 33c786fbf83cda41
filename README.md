# mobius-duplex

mobius-duplex is an integer-N charge-pump PLL for IHP SG13G2 at 1.2 V. It is the transmit clock of a
serial-link PHY with lanes at 4.8 and 7.68 Gb/s. A 240 MHz reference is multiplied by 20 in the low mode
(4.8 GHz) or by 32 in the high mode (7.68 GHz), and a CML divide-by-2 hands the serializer a half-rate
clock of 2.4 or 3.84 GHz.

Both rates come from one class-B LC oscillator with a dual-mode tank. A secondary coil is coupled to the
primary magnetically (k = 0.78) and through a capacitor Cc on each side. The fourth-order tank has two
resonances, and a switch across the secondary picks the one with the larger impedance: open for 4.8 GHz,
closed for 7.68 GHz. With the switch closed the low resonance is gone, so the oscillator has only one
place to start. The tank is designed from its full four-node admittance (`make tank`), over coil Q of 10
to 12, MIM capacitance 10 % up and down and two splits of the coil loss. Chapter 3 of the MSc thesis "Design
of a Digital Controlled Oscillator for Bluetooth BLE/EDR combo with high tolerance towards AM-FM
interference" (Delft, 2024) is a good introduction to dual-mode tanks.

```
 ref 240 MHz -> refbuf -> pfd -up/dn-> cp -> lpf - vtune -> vco_core <-> coils + bank (tank)
                           ^  | wide         ^ hold  |                 | 4.8 / 7.68 GHz
                           |  v              vmid    vtmon             v
                         div58 <- cml2cmos <- div2_cml (B) <- div2_cml (A) -> outbuf -> half-rate clock
                         (/5 or /8)                /2              /2
 bias: beta multiplier for the core, dividers and buffer; a vdd/R reference for the pump
```

## Results

Every figure below is from the schematic, simulated in ngspice by `signoff run signoff/pll.toml` in a run of
`.ci/run` on a clean clone of this revision's circuits and benches. Nothing is extracted yet, because the bank is
not drawn. A limit is the specification's.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Low-mode range (GHz) | covers 4.70 to 4.90 | 4.337 to 5.370 | 4.248 to 5.346 | 4.426 to 5.379 | `blocks` |
| High-mode range (GHz) | covers 7.52 to 7.84 | 7.012 to 8.917 | 6.790 to 8.874 | 7.169 to 8.874 | `blocks` |
| Band overlap, low / high (% of a step) | 30 or more | 93.5 / 88.4 | 70.5 / 72.7 | 118.6 / 110.0 | `blocks` |
| Mode selection, low / high (dB) | 6 or more | 40 / 40 | 40 / 40 | 40 / 40 | `blocks` |
| Start-up in the wanted mode, low / high | every run | yes / yes | yes / yes | yes / yes | `blocks` |
| Reference spur (dBc) | -42 or lower, slow | -64.6 | -59.4 | -65.6 | `blocks` |
| Output swing, worse mode (mVppd) | 400 or more | 720 | 517 | 794 | `blocks` |
| Output duty error, worse mode (%) | 3 or less | 0.20 | 0.28 | 0.09 | `blocks` |
| Static phase error (ps) | 30 or less | 20.5 to 69.9 over 20 mismatch samples, unmet | not run | not run | `pfd_cp` |
| Lock, low / high, two-run form | locked | yes / yes | yes / yes | yes / yes | `loop` |
| Static error at the end of the settling run, low / high (ps) | | 2.6 / 4.3 | -10.2 / -10.7 | 4.6 / 4.8 | `loop` |
| Power of the whole loop, low / high (mW) | 36 or less at tt | 13.5 / 15.7 | 11.8 / 13.2 | 15.8 / 18.9 | `loop` |
| Low over high power | 0.60 or less (stretch) | 0.86 | 0.89 | 0.83 | `loop` |
| Lock time, bandwidth, phase margin | | not built (real-number model) | | | |
| Integrated jitter, high mode | 1.5 ps rms | not built (noise budget) | | | |

Mode selection prints 40 dB when the clamp or the open secondary leaves a single resonance between 1 and
25 GHz, which is the case at every band code measured. The ratio to the largest impedance within 10 % of the
other mode's frequency is printed beside it without a limit (10.4 dB low, 6.4 dB high at tt). The spur is
taken with the largest oscillator gain of any measured band. The static phase error is the worst of pump
codes 28 and 13 and of vtune 0.35, 0.6 and 0.85 V. A reworked pump that gives 21.3, 8.4 and 23.9 ps without
mismatch is described among the design notes (pump static phase error) and is not in the pump yet.

The lock rows use the two runs of each mode. The settling run keeps refbuf, pfd, cp, lpf, vmid, vtmon and
bias in transistors, with the oscillator and dividers as a phase integrator fitted to the oscillator bench at
the same corner (`benches/behav/vco_fb.spice`). It starts from preset codes with vtune one band step off and
a 100 ps phase error, and runs 3 us. A mode counts as locked when the settling run ends with the phase error
steady within 5 ps and no slip, and a second run of every block in transistors, started in lock with a 50 ps
step, shows one feedback edge and N oscillator cycles per reference cycle and pump charge that reduces the
step for ten reference cycles. Power is the average supply power of that second run. The pump code stands in
for the gain calibration, which is not built yet (nominal code 28 scaled by the planned over the fitted
oscillator gain). At tt the settling runs took about 36 minutes and the ten-cycle runs 12 to 18 minutes of
one core each, with the machine fully loaded.

`make loop FULL=1` runs the whole loop in transistors from the settling run's start. It has not completed
for either mode, because the ten-cycle runs put its 3 us at roughly 10 hours (low mode) and 15 hours (high
mode) of one core.

Items still open, with their figures and reasons, are in `signoff/pending`.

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
