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
                |          ^  | wide         ^ hold  |                 | 4.8 / 7.68 GHz
                /2         |  v              vmid    vtmon             v
                |        div58 <- cml2cmos <- div2_cml (B) <- div2_cml_a (A) -> outbuf -> half-rate clock
                v        (/5 or /8)                /2              /2
 clk 120 MHz -> pll_ctrl: sequencer, mode and codes, band search, gain calibration, lock, registers
 bias: beta multiplier for the core, dividers and buffer; a vdd/R reference for the pump
```

The varactor is split into four sections whose gates rest 0.3 V apart, so the oscillator gain stays within
0.92 to 1.08 of the calibration's secant anywhere between the vtmon thresholds (0.29 and 0.57 of vdd). The
calibration then sets one pump code per mode, and the loop keeps its bandwidth wherever it locks in that
window. The divider, converter and buffer currents drop to about half in the low mode.

## Results

@RESULTS@

## Using it

| Command | What it does |
|---|---|
| `make loop` | Runs the loop at one corner and mode (defaults `CORNER=tt MODE=hi`; `CORNER` is tt, slow or fast, `MODE` lo or hi) and prints lock and each figure. The settling and ten-cycle runs go side by side, and a line marks each start and end with its minutes. It fits the oscillator first where `build/fit/` has no fit of the corner. `FULL=1` runs the whole loop in transistors to settled lock instead of the two-run form. |
| `make fit` | Writes the oscillator gain per band and the mode frequencies to `build/fit/CORNER.json`. |
| `make model` | Runs the real-number loop on parameters from block benches at the corner, against a phase and a frequency step, prints bandwidth, phase margin and lock time, and its deviation from the transistor runs that `make loop` left at that corner. |
| `make logic` | Runs the self-checking bench of `pll_ctrl` around the model, and the reset test in Icarus. |
| `make tank` | Prints the tank design table from the four-node model. |
| `make modes` | Writes `rtl/pll_modes_pkg.sv`, the logic's reset codes, from the mode table `sim/modes.py`. |
| `make check` | The project's tests, then `signoff run` on every configuration in `signoff/`, then the pending list. CI runs this through `.ci/run`. |

`make budget`, `make bank` and `make datasheet` belong to parts that are not built yet and stop with an
error that says so.

`make loop FULL=1` has not completed for either mode. The ten-cycle runs put its 3 us at roughly 10 hours
(low mode) and 15 hours (high mode) of one core.

## Control logic

`pll_ctrl` runs at 120 MHz, the reference divided by 2. After reset it enables the bias, sets the mode and
either loads the mode's stored codes or searches for the band (a successive approximation on 256-cycle
counts of the feedback clock, then codes c and c+1 compared over 2048 cycles) and calibrates the pump (vint
held at vmid, the pump forced up and then down by two units, 16384-cycle counts). It then releases the
filter and declares lock after 256 reference cycles with no `wide` flag and no slip of the running count of
reference minus feedback edges. A calibration that needs a pump code under 20 or a band beyond the bank's
ends reports failure. The feedback counter is a 12-bit Gray counter that changes on the falling feedback
edge, because in lock the rising one meets the reference edge that clocks the logic.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (1 = high), 2 start calibration (write 1, reads 0), 3 use stored codes, 4 automatic re-search, 5 band step authorise (write 1, reads 0) | 0x19 |
| 1 | BAND_LO | 4:0 band code, low mode | from the mode table |
| 2 | BAND_HI | 4:0 band code, high mode | from the mode table |
| 3 | PUMP_LO | 5:0 pump code, low mode | from the mode table |
| 4 | PUMP_HI | 5:0 pump code, high mode | from the mode table |
| 5 | BIAS_LO | 3:0 tail code, low mode | from the mode table |
| 6 | BIAS_HI | 3:0 tail code, high mode | from the mode table |
| 7 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 vtune low, 3 vtune high, 4 calibration done, 5 calibration failed | 0x00 |

Host writes to the band and pump registers of the mode being calibrated are dropped until the calibration
ends. The port is synchronous (addr[3:0], wdata[7:0], we, rdata[7:0]). `fb_i` clocks the Gray counter and
is asynchronous to the 120 MHz clock.

## Requirements

The project needs these tools on the machine, beside the Python packages in `requirements.txt` that
`.ci/run` installs:

- `signoff`, the sign-off command. It runs the project's benches at the corners of the specification and
  holds each figure to the locked rows. Its last line is the verdict, and only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every failing item is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Icarus Verilog (`iverilog`, `vvp`) for the logic and the real-number model. `.ci/run` installs Debian's
  package where the machine has none.

## Sign-off

`signoff/pll.toml` is the configuration. It includes `signoff/pll.limits.toml`, the locked rows of the
specification, copied unchanged. Every row or part that is not met or not built yet is listed in
`signoff/pending` with its measured figure and reason, and CI prints that list.

| Bench | Kind | Figures |
|---|---|---|
| `blocks` | command (`python3 -m sim.bench blocks`) | band edges and overlap per mode, mode selection and window ratio, start-up, reference spur, then the model fitted to these benches: bandwidth and phase margin at the calibrated lock point and over the lock window, lock time; divider chain at each mode's target and measured top plus 5 %, output swing and duty |
| `loop` | command (`python3 -m sim.bench loop`) | per mode, the settling run and the ten-cycle transistor run: lock, the settling run's rms, the fit's offset, power, and the model's deviation from both runs |
| `pfd_cp` | deck, 20 mismatch samples at every corner | static phase error, worst of vtune 0.32, 0.6 and 0.72 V (the vtmon window at every corner) and of pump codes 28 and 20; `wide_in_lock` |
| `logic` | command (`python3 -m sim.logic`), no corners | failures of the self-checking bench, unknown outputs after reset |

Beside the locked rows, the configuration holds the project's own rows: bandwidth and phase margin over
the whole lock window in both modes, the settling run's rms (3 ps at most), and `wide_in_lock` at every
corner. One planted fault is configured, the band search stepping the wrong way, which the logic bench
must catch.

@CITIME@

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per leaf block, and the levels `vco`, `osc_div` (bias, oscillator, CML dividers and buffer as wired in the loop) and `pll` |
| `benches/` | ngspice decks; `benches/behav/` holds the behavioural oscillator and dividers of the settling run |
| `sim/` | ngspice runner, measurements, oscillator fit, lock runs, the mode table (`modes.py`) |
| `model/` | tank equations, loop equations, the real-number loop in SystemVerilog |
| `rtl/`, `rtl/tb/` | `pll_ctrl` and its testbenches |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | pytest tests, with the inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, notes on design failures, plots |
