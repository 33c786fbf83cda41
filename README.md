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
 bias: beta multiplier for the core and dividers; a vdd/R reference for the pump and buffer
```

The varactor is split into four sections whose gates rest 0.3 V apart, so the oscillator gain stays within
0.92 to 1.08 of the calibration's secant anywhere between the vtmon thresholds (0.29 and 0.57 of vdd). The
calibration then sets one pump code per mode, and the loop keeps its bandwidth wherever it locks in that
window. The divider, converter and buffer currents drop to about half in the low mode.

## Getting started

```
make loop      # makes .venv from requirements.txt where none exists, then locks the high mode at tt
make check     # the tests beside the whole sign-off, as CI runs them
```

`make loop` fits the oscillator's target bands, runs `pll_ctrl` around the model fitted to them for
its band and pump codes, and then makes the settling run and the ten-cycle transistor run on those
codes. It prints every figure and ends with `lock hi: yes` or `no`. `CORNER` takes tt, ss and ff, as the
specification writes them, or tt, slow and fast, and `MODE` takes lo or hi (`make loop CORNER=ss MODE=lo`).
The other everyday targets are `make fit` (the whole oscillator fit into `build/fit/CORNER.json`, made
again whenever a circuit, a bench or the fit's code is newer), `make model`, `make budget`, `make bank`,
`make logic`, `make flow` and `make datasheet`. The Python that draws the bank is `$PYTHON_EXE`,
`/opt/eda/bin/python3` unless it is set.

## Results

Every figure in the table below comes from `signoff run signoff/pll.toml` inside `.ci/run` on a clean
clone of commit 590bdb1, with every bench simulating the bank's extraction (bank extracted) and the
other blocks as schematics, except the jitter, which comes from the `noise` bench run on 42fb069,
because the noise bench of that run hung in a process pool and was stopped. The benches now spawn their
workers, and the noise bench reads the converter's slew after the oscillator has settled and lets the
output buffer's deck through the bias resistors' first singular Newton step
(`doc/notes/noise-bench-pool-hang.md`). The design of the two commits is the same as that of 590bdb1.
The detector has changed since: its flip-flops are single-stage and clocked straight from the pins
(`doc/notes/pump-slow-cold-mismatch.md`), and its wide-pulse flag is built of transistors
(`doc/notes/pfd-cp-run-time.md`), and the pump's dump buffer has a two-unit PMOS tail
(`doc/notes/pump-fast-hot-high-supply-dump-offset.md`). The four rows of the detector and pump
benches and the row of the loops inside the blocks come from runs on the circuits of commit 58cedaa:
`signoff sim signoff/pll.toml pfd_cp` and `stability` at the three corners, and `pfd_cp_settled` at
the slow corner at -40 C and the fast corner at 125 C (results file, runs pfd_cp_58cedaa,
pfd_settled_58cedaa and stability_58cedaa). Every other row comes from the earlier detector and pump. Rows marked model come from the real-number loop
and the loop equations, fitted to block benches of the same bench at the same corner. The logic's rows
are of the routed layout of `pll_logic` with parasitics extracted by OpenRCX. A limit is the
specification's unless it says project, and a value in bold misses its limit.

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Low-mode range (GHz) | covers 4.70 to 4.90 | 4.112 to 4.998 | 4.040 to 5.005 | 4.176 to 4.965 | bank extracted | `blocks` |
| High-mode range (GHz) | covers 7.52 to 7.84 | 6.744 to 8.532 | 6.531 to 8.488 | 6.894 to 8.489 | bank extracted | `blocks` |
| Band overlap, low / high (% of a step) | 30 or more | 201.1 / 189.3 | 155.6 / 155.7 | 254.1 / 239.6 | bank extracted | `blocks` |
| Band overlap between the vtmon thresholds at every carry, low / high (% of a step) | 30 or more (project) | 89.2 / 84.7 | 62.5 / 61.3 | 115.9 / 112.0 | bank extracted | `blocks` |
| Mode selection, low / high (dB) | 6 or more | 16.6 / 40 | 16.5 / 40 | 16.6 / 40 | bank extracted | `blocks` |
| Start-up in the wanted mode, low / high | every run | yes / yes | yes / yes | yes / yes | bank extracted | `blocks` |
| Closed-loop −3 dB bandwidth at the calibrated lock point, low / high (MHz) | 2.25 to 3.75 | 2.83 / 2.87 | 2.67 / 2.55 | 2.94 / 3.09 | model | `blocks` |
| Phase margin there, low / high (deg) | 55 or more | 61.4 / 61.4 | 61.4 / 61.5 | 60.8 / 61.0 | model | `blocks` |
| Closed-loop −3 dB bandwidth over the lock window, low (MHz) | 2.25 to 3.75 (project) | 2.63 to 2.85 | 2.44 to 2.73 | 2.61 to 2.95 | model | `blocks` |
| Closed-loop −3 dB bandwidth over the lock window, high (MHz) | 2.25 to 3.75 (project) | 2.83 to 2.99 | 2.55 to 2.83 | 2.95 to 3.13 | model | `blocks` |
| Worst phase margin over the window, low / high (deg) | 55 or more (project) | 61.3 / 61.4 | 61.4 / 61.3 | 60.2 / 60.9 | model | `blocks` |
| Pump code that `pll_ctrl` stored, low / high | 20 to 63 | 26 / 24 | 26 / 23 | 27 / 24 | model | `blocks` |
| Lock time through both mode changes (us) | 10 or less | 2.05 | 1.80 | 2.20 | model | `blocks` |
| Reference spur (dBc) | -42 or lower, slow | -69.2 | -63.1 | -67.8 | bank extracted | `blocks` |
| Output swing, worse mode (mVppd) | 400 or more | 460 | 489 | 450 | bank extracted | `blocks` |
| Output duty error, worse mode (%) | 3 or less | 0.17 | 0.37 | 0.07 | bank extracted | `blocks` |
| Static phase error over 20 mismatch samples (ps) | 30 or less | 2.7 to 16.3 | 5.0 to 24.1 | 1.3 to 14.4 | schematic | `pfd_cp` |
| Static phase error over 20 mismatch samples at -40 C, low vtmon threshold, reference through the receiver (ps) | 30 or less |  | 0.7 to 24.0 |  | schematic | `pfd_cp_settled` |
| Static phase error over 20 mismatch samples at 125 C, low vtmon threshold, reference through the receiver (ps) | 30 or less |  |  | 2.8 to 19.6 | schematic | `pfd_cp_settled` |
| Wide flag in lock, over the samples | never (project) | never | never | never | schematic | `pfd_cp` |
| Lock, low / high, two-run form | locked | yes / yes | yes / yes | yes / yes | bank extracted | `loop` |
| `locked` of `pll_ctrl` rose in the settling run, low / high (us) |  | 1.10 / 1.10 | 1.10 / 1.10 | 1.10 / 1.10 | bank extracted | `loop` |
| Settling run's rms over the judged window, low / high (ps) | 3 or less (project) | 0.17 / 0.19 | 0.49 / 0.46 | 0.15 / 0.21 | bank extracted | `loop` |
| Settling run's drift of block means, low / high (ps) | 5 or less (project) | 0.34 / 0.23 | 0.81 / 0.59 | 0.06 / 0.19 | bank extracted | `loop` |
| Settling run's largest tone on vtune as a spur, low / high (dBc) | -50 or lower (project) | -102.2 / -70.9 | -71.4 / -87.2 | -77.7 / -71.1 | bank extracted | `loop` |
| Ten-cycle correction over prediction, low / high (ps) | half or more (project) | 78/90 / 67/83 | 51/74 / 56/73 | 86/89 / 83/93 | bank extracted | `loop` |
| Loop's oscillator against the fit, low / high (%) |  | -0.004 / -0.006 | 0.025 / 0.005 | -0.018 / -0.023 | bank extracted | `loop` |
| Power of the whole loop, low / high (mW) | 36 or less at tt | 10.3 / 16.4 | 9.0 / 13.9 | 12.4 / 20.0 | bank extracted | `loop` |
| Low over high power | 0.60 or less (stretch) | **0.63** | **0.64** | **0.62** | bank extracted | `loop` |
| Model against transistors, low / high (%) | 20 or less | 11.9 / 12.7 | **12.3 / 21.2** | 3.5 / 7.8 | model | `loop` |
| Least phase margin / gain margin of the pump's, vmid's and the bias reference's loops (deg / dB) | 45 / 10 or more (project) | 58.4 / 19.3 | 56.3 / 20.7 | 56.2 / 15.3 | schematic | `stability` |
| Beta multiplier's positive loop gain under unity at DC (dB) | 10 or more (project) | **5.57** | **5.31** | **5.76** | schematic | `stability` |
| Integrated jitter, high mode, 10 kHz to 100 MHz (ps rms), estimated from .noise and the impulse sensitivity function | 1.5 or less | 0.85 |  |  | bank extracted | `noise` |
| Mode switch / bit 4 switch, largest gate-source or gate-drain (V) | 1.32 or less, fast (project) |  |  | 1.27 / 1.28 | bank extracted | `bank_stress` |
| Largest junction forward bias, mode switch / bit 4 switch (V) | 0.3 or less, fast (project) |  |  | 0.021 / 0.048 | bank extracted | `bank_stress` |
| Failures of the self-checking bench around the model | 0 | 0 |  |  | model | `logic` |
| Unknown outputs after reset, RTL in Icarus | 0 | 0 |  |  | schematic | `logic` |
| Routing and antenna violations | 0, 0 | 0, 0 |  |  | extracted | `flow` |
| Worst setup / hold slack, slow Liberty corner (ns) | 0 or more | 0.283 / 0.305 |  |  | extracted | `flow` |
| Worst setup / hold slack, fast Liberty corner (ns) | 0 or more | 1.302 / 0.096 |  |  | extracted | `flow` |
| Power at the slow / fast Liberty corner, the timer's default activity (mW) |  | 4.33 / 6.65 |  |  | extracted | `flow` |

Two rows miss. The high mode's settling run at slow deviates from the model by 21.2 % against 20 in
the table's run and by 20.2 % in the `loop` bench at slow on the circuits of 58cedaa (bank
extracted), and the beta multiplier's loop gain stays 5.3 dB under unity at DC against the project's
10 dB. Both stand in `signoff/pending` with their causes as far as they are known, and the
low-over-high power ratio misses its stretch goal. The static phase error's spread over mismatch
samples is the pump's: at code 20 it is 10.3 ps (sd) at slow and -40 C, 9.5 ps at fast and 125 C,
and up to 10.9 ps at the slow corner at vtune 0.72 V. The largest mean of any case is -8.6 ps, at
the slow corner at vtune 0.32 V and code 20, where the 20 samples reach 24.1 ps against 30. The model's deviation is the worst of the settling and ten-cycle runs. The
real-number loop (`model/pll_loop.sv`) has three parts of the transistors, each measured by a block
bench at its corner (`sim.model.block_benches`): the pump's charge over a train of 300 ps pulses into
the free filter, the oscillator's load on vtune, and the varactors' lag behind a fast vtune step
(`doc/notes/model-pump-gain-and-tune-port.md`). At slow the settling run's transistors correct its
100 ps step faster than the model, and the pump gives more of its forced charge for the short pulses
late in that step than for 300 ps pulses (`signoff/pending`). The `blocks` and `loop` benches each fit
the oscillator and run `pll_ctrl` around their own model, so their stored codes can differ where the
calibration sits on a rounding edge.

The band overlap row takes the bands at codes 7 and 8, 15 and 16, and 23 and 24 over vtune 0.3 to 0.9 V,
and the project's row between the vtmon thresholds takes every carry with vtune inside the thresholds
only, which is the overlap that the band step of `pll_ctrl` relies on.

Mode selection is the wanted resonance's impedance over the largest other local maximum of |Z| between 1
and 25 GHz, which also finds a damped mode whose phase never crosses zero, such as the low mode's
secondary near 15 GHz, and reads 40 dB only where there is none, as in the high mode. The ratio to the largest impedance within 10 % of the
other mode's frequency is printed beside it without a limit (12.1 dB low and 5.5 dB high at tt, 11.6 dB low and 4.4 dB high at slow, 12.4 dB low and 6.5 dB high at fast, in the same run). The spur is taken with the largest
oscillator gain of any measured band. The static phase error is the worst of pump codes 28 and 20 (the
lowest that calibration accepts) and of vtune 0.32, 0.6 and 0.72 V, which spans the vtmon window at every
corner, each taken at the skew where the pump's net charge cancels.

The bandwidth and phase margin come from the loop equations at the lock point of the band and pump code
that `pll_ctrl`'s own calibration stored, running around the model at the corner. The equations take the
pump's charge per detector pulse, not its forced current: over a train of pulses into the free filter
the pump gives 0.88 (slow) to 0.96 (fast) of its forced current times the width, because its dump node
falls behind vtune (`doc/notes/model-pump-gain-and-tune-port.md`, with the figures of the stable pump in
`doc/notes/loop-stability.md`). C2 includes the oscillator's load on
vtune. The calibration's gain target counts the forced current, so the loop runs that much under the
bandwidth the target aims at. The calibration's
arithmetic in Python (`sim.model.calibrate`, with the unit current and resistance that the logic's
count target holds) is printed beside them as a cross-check, and gave the same codes at every corner
but the high mode's pump at tt (23 against 24). The window rows repeat the equations for every lock point
between the vtmon thresholds with the same code. The model's own phase-step response agrees with the
equations within about 1 % at every corner. Lock time runs `pll_ctrl` around the model after each mode's
calibration has stored its codes, and takes the worse of the two mode changes, from the request until
the phase error stays under 20 ps with `locked` set.

The lock rows use two runs of each mode, side by side, on the band and pump code that `pll_ctrl` stores
when it calibrates around the model at the same corner. The `loop` bench makes that model itself: it
fits the target band of each mode and its neighbours (`sim.fit.target_fit`), runs the filter, pump,
vtmon and detector benches, and runs `pll_ctrl`'s own calibration around the model (`sim.loop.calibrated`).
Where the stored band lies outside the fitted ones, it fits that band and its neighbours and calibrates
again.

The settling run keeps refbuf, pfd, cp, lpf, vmid, vtmon and bias in transistors, with the oscillator and
dividers as a phase integrator fitted to the oscillator bench at the same corner
(`benches/behav/vco_fb.spice`). Its reference starts at mid-supply, as in the ten-cycle run
(`doc/notes/settle-reference-start.md`). `pll_ctrl` runs inside it in Icarus through ngspice's d_cosim
(`benches/behav/pll_ctrl_cosim.sv`), started in Acquire with the run's codes, so its lock detector sees
the transistor detector's `wide` flag and the feedback edges. The run starts with vtune and vint at the
fitted lock voltage and a 100 ps phase error, at a maximum step of 25 ps with `trtol=1`, and ends 0.44 us
(106 reference cycles) after `locked` rises, or at 2.2 us where it never rises. It passes when the block
means of those 0.44 us agree within 5 ps (project) with no slip, `locked` held high in every cycle of
them, the band never moved and `wide` stayed low (`doc/notes/settle-half-step.md`). The step is set per
corner in `sim.loop` and kept where a high-mode run at half of it agrees within 0.5 ps on rms and drift
and within 1 ps on the final error (`doc/notes/settle-step-pairs.md`). The run also gives the largest
tone on vtune's cycle means over those 0.44 us as an estimated spur, the oscillator's gain times the
tone's amplitude over twice its frequency, which a limit cycle anywhere in the loop would raise.

The ten-cycle run has every block in transistors and a true 240 MHz reference that starts at mid-supply,
so the receiver's input coupling starts at its running bias. Its tank is started by the oscillator
bench's own current kick, and the loop closes at 35 ns with the feedback 300 ps late. The core's bias is
still settling then, so the free-running feedback edges come from a settling curve fitted to the
oscillator's own edges from 20 ns to the close, and the correction is how far the loop moved each
feedback edge from where it would have run free. A control run with the detector never enabled reads
-1.4 to -0.4 ps on that measure (`doc/notes/tencycle-control-run.md`). The run passes with one feedback
edge and N oscillator cycles in every reference cycle, pump charge of the sign that shrinks the step in
every cycle, and a correction of at least half (project) of what the loop equations predict. Its step is
counted from the static error that the settling run ended with. Power is the average supply power of the
ten-cycle run. The settling run's rms is the wander of a noiseless run and is no jitter figure.

The fit reads each band 6 ns after the oscillator bench's kick, while the core's AC-coupled bias and its
tail mirror go on settling for tens of nanoseconds and move the frequency by up to 0.2 %. One more run a
mode, at the middle fitted band and vtune 0.6 V, reads the settled frequency after 40 ns, and the fit
scales every band of that mode by its ratio to the same run read at 6 ns (`sim/fit.py`).

The plots `doc/plots/tuning_lo.png` and `doc/plots/tuning_hi.png` are drawn by `sim.fit.plot` from the
fit that the `blocks` bench made at tt in the clean-clone run of 590bdb1, with the bank extracted.

### Noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter row is an
estimate from simulated sensitivities and device noise (`python3 -m sim.noise`, `make budget`). The jitter
figures here come from the `noise` bench at tt in the clean-clone run of bc35ed8, from the schematic,
before the bank was drawn into the loop and the pump was made stable. On 42fb069, with the bank extracted,
the same bench gave 0.85 ps in the high mode and 1.26 ps in the low mode (1171 CPU seconds). The figures of bc35ed8 were:
0.92 ps in the high mode and 1.02 ps in the low mode. The bench fits the target bands itself, and the
loop is the fitted model of the bandwidth rows (the fit, the filter and pump benches, the pump's pulse
gain, the tune port's load and the detector's reset overlap at the corner), with the band and pump code that `pll_ctrl` stores around it: band 15 and
pump code 23 (high), band 11 and pump code 25 (low). Each source becomes
timing noise at the output, goes through the loop's own transfer function, and is integrated from 10 kHz
to 100 MHz.

| Source | Noise | Sensitivity and path to the output |
|---|---|---|
| Cross-coupled pairs | drain current noise of each device at 16 points of the cycle, its terminals held at the oscillator run's voltages (`noise_core.sp`) | impulse sensitivity, 1 / (1 + G) |
| Tank, varactors, bank, divider load | .noise at the primary with the core's gm cancelled (`noise_tank.sp`), a stationary current | impulse sensitivity, 1 / (1 + G) |
| Tail mirror, and the bias mirrored into it | .noise of the tail current with the primary held at its mean (`noise_tail.sp`) | slow part through the measured pushing, white part through the impulse sensitivity, 1 / (1 + G) |
| Varactor gate bias | .noise of each section's gate pair (`noise_tank.sp`) | the whole Kvco on the noisiest section, an upper bound |
| Pump, and the bias into it | .noise with both halves held on (`noise_pump.sp`), gated by the reset overlap (0.48 ns, 11.5 % of the period) | filter impedance, Kvco, 1 / (1 + G) |
| Filter | .noise at vtune with the pump open (`noise_filter.sp`) | Kvco, 1 / (1 + G) |
| Reference | the specification's floor, -150 dBc/Hz at 240 MHz | H |
| Reference receiver | .noise of its self-biased first stage (`noise_refbuf.sp`) over the slope of the reference bench's 0.3 V sine | H |
| Output buffer | .noise at its crossing (`noise_outbuf.sp`) over the slew of the oscillator run, both edges | none |
| Detector, dividers, converter | estimated from sizes (below) | H, and 1 / (1 + G) for divider A |

The impulse sensitivity comes from one transient of the oscillator bench at the lock point
(`noise_isf.sp`). Twenty kicks of 3 fC on the primary, five cycles apart and each a twentieth of a cycle
later in phase, step through the cycle, and lines through the zero crossings before and after each kick
give its phase step. The peak is 3.9 rad/pC in both modes. For a sinusoidal tank that is one over the
charge swing, which puts the tank at 0.31 pF (high) and 0.33 pF (low). The pushing is the frequency
change between the mode's tail code and one code less in the oscillator bench, -28.4 MHz/mA (high) and
-53.5 MHz/mA (low).

| Source, estimate at tt (ps rms) | High mode | Share | Low mode | Share |
|---|---|---|---|---|
| Bias mirrored into the tail | 0.834 | 82.9 % | 0.942 | 84.5 % |
| Pump | 0.183 | 4.0 % | 0.168 | 2.7 % |
| Varactor gate bias (bound) | 0.182 | 3.9 % | 0.161 | 2.5 % |
| Cross-coupled pairs | 0.170 | 3.5 % | 0.187 | 3.3 % |
| Tail mirror | 0.151 | 2.7 % | 0.180 | 3.1 % |
| Reference receiver | 0.087 | 0.9 % | 0.085 | 0.7 % |
| Tank | 0.075 | 0.7 % | 0.071 | 0.5 % |
| Filter | 0.071 | 0.6 % | 0.062 | 0.4 % |
| Reference | 0.057 | 0.4 % | 0.055 | 0.3 % |
| Divider B (from sizes) | 0.031 | 0.1 % | 0.138 | 1.8 % |
| Detector (from sizes) | 0.026 | 0.1 % | 0.025 | 0.1 % |
| Divider A (from sizes) | 0.023 | 0.1 % | 0.036 | 0.1 % |
| Converter (from sizes) | 0.022 | 0.1 % | 0.025 | 0.1 % |
| Divider by 5 or 8 (from sizes) | 0.018 | 0.0 % | 0.018 | 0.0 % |
| Output buffer | 0.018 | 0.0 % | 0.025 | 0.1 % |
| Bias into the pump | 0.011 | 0.0 % | 0.010 | 0.0 % |
| Sum in power | 0.92 | | 1.02 | |

The free-running oscillator comes out at -90.0 dBc/Hz at 1 MHz and -117.4 dBc/Hz at 10 MHz in the high
mode (-93.3 and -121.0 in the low mode), mostly the bias block's slow noise, which the tail mirror
multiplies by about 80 on its way from 50 uA to 4 mA. In the tail run that noise falls steeply only
above about 10 MHz (1.5 nA/sqrt(Hz) at 1 MHz, 0.56 at 10 MHz and 0.035 at 100 MHz in the high mode), so
it reaches the tail unfiltered across the loop's bandwidth. A filter between the bias and the tail
mirror is where the budget has the most to gain.

Five sources are estimated from sizes and not simulated, and are labelled so in every output. The CML
latches of dividers A and B regenerate at their balanced point and the flip-flops of the detector and of
the divider by 5 or 8 have no stable operating point at their crossing, so `.noise` has none to start
from. No `.noise` deck for the converter's crossing is written yet. Each of their nodes is taken at
3 kT/C (twice that across a differential pair) over the slew, with the slew of divider A, divider B and
the converter read from the oscillator run and 30 V/ns for the CMOS edges elsewhere.

| Estimated source | Stages | Node capacitance | Edge jitter, high / low (fs rms) |
|---|---|---|---|
| Detector and pump switch drivers | 5 | 5 fF | 118 / 118 |
| Divider A | 2 | 20 fF a side | 141 / 176 |
| Divider B | 2 | 20 fF a side | 177 / 816 |
| Converter | 3 | 5 fF | 126 / 148 |
| Divider by 5 or 8 | 4 | 5 fF | 105 / 105 |

The budget above is of the earlier detector, whose estimate took eight stages (149 fs).

Two effects are left out. The pairs' flicker counts only through the cycle's mean of sensitivity times
its amplitude, without its conversion through the varactors' dependence on the swing, and the varactor
gate term takes the whole Kvco on one section because the sections' shares are not measured. The bench
took 1438 CPU seconds (24 minutes) at tt in that run, with every other bench of the sign-off running at
the same time. The settling run's
wander is that of a noiseless run and is not part of this budget.

`doc/plots/phase_noise_hi.png` shows the high mode's phase noise by source at 7.68 GHz from the same run,
drawn by `python3 -m model.noise_plot` from the bench's `budget_hi.json` in that run's folder (`make budget`
draws it the same way from `build/runs/tt/noise/budget_hi.json`).

![phase noise by source, high mode](doc/plots/phase_noise_hi.png)

## Using it

| Command | What it does |
|---|---|
| `make loop` | Runs the loop at one corner and mode (defaults `CORNER=tt MODE=hi`; `CORNER` is tt, ss or slow, ff or fast, `MODE` lo or hi) and prints lock and each figure. It fits the target bands, stores the codes that `pll_ctrl` calibrates around the model, and then makes the settling and ten-cycle runs side by side, with a line at each start and end giving its minutes. `FULL=1` runs the whole loop in transistors to settled lock instead of the two-run form. `python3 -m sim.loop --control` makes the ten-cycle run's control run, with the detector never enabled. |
| `make fit` | Writes the whole oscillator fit, the gain per band and the mode frequencies, to `build/fit/CORNER.json`. It is made again whenever a circuit, a bench or the fit's code is newer, and every reader checks the same. |
| `make model` | Runs the real-number loop on parameters from block benches at the corner and the whole fit, against a phase and a frequency step on the codes that `pll_ctrl` stores, prints bandwidth, phase margin and lock time, and its deviation from the transistor runs that `make loop` left at that corner. |
| `make logic` | Runs the self-checking bench of `pll_logic` around the model, each case in its own Icarus run, and the reset test. `make logic-cases` writes the bench's parameter files in `tests/cases/` from the model's parameters at slow, made from the circuits, each naming its revision. |
| `make tank` | Prints the tank design table from the four-node model. |
| `make modes` | Writes `rtl/pll_modes_pkg.sv`, the logic's reset codes, from the mode table `sim/modes.py`. |
| `make bank` | Draws the bank into `build/bank/bank.gds` (`layout/bank.py`, run with `$PYTHON_EXE`, which holds KLayout and the kit's PCells), runs `signoff run signoff/bank.toml` (DRC with the kit's deck, LVS, extraction, `bank_ac` at every corner on the extracted netlist) and prints the area and the extracted wiring capacitance. |
| `make flow` | Takes `pll_logic` through the stock OpenROAD flow into `build/flow/`. `python3 -m sim.flow` runs the same script and prints the figures read from the flow's reports, and `--reports DIR` reads those of an earlier run. |
| `make budget` | Runs the noise budget at the typical corner (`python3 -m sim.noise`), prints the integrated jitter of both modes and each source's share, and draws `doc/plots/phase_noise_hi.png` from the same run. It fits the target bands and takes the codes that `pll_ctrl` stores, as the `loop` bench does. |
| `make datasheet` | Writes `doc/datasheet.md` from `doc/datasheet.in.md` and the figures in `doc/results.toml` (`sim/datasheet.py`), each figure labelled model, schematic or extracted with its run. A figure without its label or run fails. |
| `make crossings` | Runs each block's shortest bench once, on one worker, at the four crossings of `sim/crossings.toml` (slow and cold, fast and hot at low supply, and each transistor corner with the other corner's R, C and coil Q), and the benches without a limit also at tt, slow and fast, and writes `doc/crossings.md`. It exits non-zero where a block misses a limit or a bench stops. `CORNER` may name a crossing for the other targets too. |
| `make check` | The project's tests (`make test`, logged in `build/tests.log`) beside `signoff run` on every configuration in `signoff/`, then the tests' log and the pending list; either failing fails it. CI runs this through `.ci/run`. The `signoff` target draws the bank first, because `signoff/bank.toml` reads its GDS, and makes `build/bank/bank.spice`, the bank's extraction with each transistor's parallel fingers merged into one instance (`layout/merge_parallel.py`), which `signoff/pll.toml` simulates. |

`make loop FULL=1` has not completed for either mode. The ten-cycle runs put its 2.2 us at roughly 8 hours
(low mode) and 12 hours (high mode) of one core.

`python3 -m sim.pump CODE VTUNE HOLD_PS` runs the detector, pump and filter with the feedback held
HOLD_PS late and then early for twenty reference cycles (`benches/pump_charge.sp`, corner from `CORNER`),
and prints the charge of each cycle over the pump current times the width difference. The filter is
held at VTUNE through 1 kohm, or with `--free` let go at 1 ns so that vtune moves as in the loop.

## Control logic

`pll_ctrl` runs at 120 MHz, the reference divided by 2 in a flip-flop of the logic's top, `pll_logic`
(`rtl/pll_logic.sv`), whose clock rises one clock-to-q after every second rising reference edge and
leaves on `clk_o` for the host. After reset it enables the bias, sets the mode and either loads the mode's stored codes or searches for the band (a successive approximation on 256-cycle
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
| 7 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 vtune low, 3 vtune high, 4 calibration done, 5 calibration failed, 6 band step withheld | 0x00 |

Host writes to the band and pump registers of the mode being calibrated are dropped until the calibration
ends. The port is synchronous (addr[3:0], wdata[7:0], we, rdata[7:0]). `fb_i` clocks the Gray counter and
is asynchronous to the 120 MHz clock.

From the cycle after a CTRL write that starts a calibration or changes the mode, STATUS reads locked,
done, failed and step withheld as 0 until the new sequence locks or fails, and failed clears done. A step
back to the band just left waits for 1024 locked cycles with vtune inside the window since that step, so
a target in a gap between two bands cannot make them take turns.

### Flow

`flow/run.sh` runs OpenROAD-flow-scripts from `$FLOW_HOME` (platform ihp-sg13g2) on `flow/config.mk` and
`flow/pll_logic.sdc`, on two cores, in `build/flow/`, or in `$SIGNOFF_DIR/flow/` under signoff. The flow repairs
and times both Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with a 5 % derate on cells
and nets, early and late. Timing repair runs once the clock tree is built, after the SDC has been read
again, so that port delays count from the mean clock arrival at the registers. The final timing uses one
OpenRCX extraction (the platform's `rcx_patterns.rules`) for both corners. A hook at the end writes
`6_corners.rpt` with the slack of every path group and the power at each corner, and the cell area.

| Constraint | Value |
|---|---|
| `ref_i`, `fb_i` | 4.167 ns each, uncertainty 0.2 ns setup and 0.05 ns hold |
| `clk`, generated from `ref_i` | divided by 2 at the buffer after the divider flop, 8.333 ns |
| Host port and `rst_ni` | input 0.1 to 2.0 ns from the clock's mean arrival |
| Outputs other than `clk_o` | 0.0 to 2.0 ns, 10 fF load |
| `wide_i`, `vt_lo_i`, `vt_hi_i` | at most 2.0 ns into their synchronisers, no hold check |
| Crossings between `clk` and `fb` | at most 4.0 ns, no hold check |

| Figure (extracted layout, OpenRCX, flow bench on ee27cb5) | Slow | Fast |
|---|---|---|
| Routing violations | 0 | |
| Antenna violations | 0 | |
| Worst setup slack | 0.056 ns | 0.787 ns |
| Worst hold slack | 0.304 ns | 0.097 ns |
| Power, with the timer's default switching activity | 3.77 mW | 5.79 mW |
| Cell area without fill (4088 cells) | 54,060 um2 | |

The figures are from the flow bench on commit ee27cb5. The least setup slack at slow is in the path-delay
group, the crossings under the 4.0 ns bound, and the reset's recovery has 0.069 ns. The timer gives the
divided clock no switching activity of its own, so the power report sets it to 120 MHz first.

The stock flow's `make lvs` checks nothing on this platform. The platform names no `KLAYOUT_LVS_FILE`, so
the target writes "LVS not supported on this platform" into `6_lvs.lvsdb` and exits 0. Pointed at the
platform's own `lvs/sg13g2.lvs`, it stops with "No layout loaded", because that deck reads `$input` and
`$report` while the flow passes `in_gds`, `cdl_file` and `report_file`.

## Requirements

The project needs these tools on the machine, beside the Python packages in `requirements.txt` that
`.ci/run` installs:

- `signoff`, the sign-off command. It runs the project's benches at the corners of the specification and
  holds each figure to the locked rows. Its last line is the verdict, and only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every failing item is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Icarus Verilog (`iverilog`, `vvp`) for the logic and the real-number model, built with `libvvp`, and
  ngspice's d_cosim bridge to it (`ivlng.so` beside ngspice's code models), which runs `pll_ctrl` inside
  the settling run. `.ci/run` installs Debian's package where the machine has no Icarus at all, and stops
  where the bridge is missing.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys (slang built in) and KLayout, for the
  logic's flow.
- A Python with KLayout's module in `$PYTHON_EXE` (`/opt/eda/bin/python3` where it is unset), which draws
  the bank from the kit's PCells. `.ci/run` stops where it is missing, and also where the stock flow or
  its tools are missing.

## Sign-off

`signoff/pll.toml` is the configuration. It includes `signoff/pll.limits.toml`, the locked rows of the
specification, copied unchanged. Every row or part that is not met or not built yet is listed in
`signoff/pending` with its measured figure and reason, and CI prints that list.

| Bench | Kind | Figures |
|---|---|---|
| `blocks` | command (`python3 -m sim.bench blocks`) | band edges and overlap per mode, mode selection and window ratio, start-up, reference spur, then the model fitted to these benches: bandwidth and phase margin at the calibrated lock point and over the lock window, lock time; divider chain at each mode's target and measured top plus 5 %, output swing and duty |
| `loop` | command (`python3 -m sim.bench loop`) | its own fit of the target bands and the codes that `pll_ctrl` stores around the model fitted to it, then per mode the settling run with `pll_ctrl` inside it and the ten-cycle transistor run: lock, the logic's lock time and band steps, the settling run's rms, the free-running drift, power, and the model's deviation from both runs |
| `pfd_cp` | deck, 20 mismatch samples at the tt, slow and fast corners | static phase error, worst of vtune 0.32, 0.6 and 0.72 V (the vtmon window at every corner) and of pump codes 28 and 20; `wide_in_lock` |
| `pfd_cp_settled` | deck, 20 mismatch samples at the slow corner at -40 C and 20 at the fast corner at 125 C | static phase error of the detector and pump wired as in `pll`, the reference through `refbuf`, at vtune 0.29 of vdd (the low vtmon threshold), worst of pump codes 28 and 20 after 24 settling cycles, and the settled charge's movement over ten cycles |
| `logic` | command (`python3 -m sim.logic`), no corners | failures of the self-checking bench, unknown outputs after reset |
| `flow` | command (`python3 -m sim.flow`), no corners | routing and antenna violations, worst setup and hold slack at the slow and fast Liberty corners, and without limits the cell area and power |
| `noise` | command (`python3 -m sim.noise`), typical corner | integrated jitter of both modes from 10 kHz to 100 MHz and each source's share, an estimate from simulated sensitivities and device noise (Noise budget, above) |
| `stability` | command (`python3 -m sim.stability`) | loop gain of every feedback loop inside the blocks (the pump's replica loop and dump buffer at pump codes 20 and 63 and vtune 0.32 and 0.72 V, the mid-supply follower with the filter on it, the bias block's reference amplifier and beta multiplier) by double injection at a 0 V opening: unity frequency, phase and gain margin, and the decay of a kick per 50 ns (`doc/notes/loop-stability.md`) |
| `bank_stress` | command (`python3 -m sim.stress`), fast corner | largest gate-source or gate-drain voltage and largest forward and reverse junction bias of the mode switch and of the bit 4 switch, both modes, codes 0 and 31, vtune 0.3 and 0.9 V, over a short run of the oscillator bench |

Beside the locked rows, the configuration holds the project's own rows: bandwidth and phase margin over
the whole lock window in both modes, the settling run's rms (3 ps at most) and its tone on vtune (-50 dBc
or lower), `wide_in_lock` at every corner, a phase margin of 45 degrees and a gain margin of 10 dB for
every loop inside the blocks at every corner, the static phase error at the slow corner at -40 C and at the fast corner at 125 C, and the bank's switches at the fast corner (gate oxide 1.32 V at most, forward junction bias
0.3 V at most). The oxide rows take gate-source and gate-drain, because a closed switch's gate rises
above its bulk with an inverted channel under it (doc/notes/bank-switch-stress.md).

Five planted faults are configured, each a patch applied to a copy whose first lines say it is a
deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| Band search stepping the wrong way | `tests/faults/logic_search_direction.patch` | one case of the logic bench (`python3 -m sim.logic --case cold_start_lo --strict`) |
| The filter's C1 at half its value | `tests/faults/filter_c1_half.patch` | the model's bandwidth and phase margin rows at tt on a short band fit (`python3 -m sim.margin`), phase margin 50.3 / 51.2 degrees against 55 |
| The mode switch's gate driven from the inverted mode line | `tests/faults/mode_gate_inverted.patch` | start-up in the wanted mode at tt (`python3 -m sim.osc --startup`), where the high mode starts at 4.95 GHz |
| The pump's replica loop without its Miller capacitor and nulling resistor | `tests/faults/pump_miller_removed.patch` | the replica loop's margin rows at tt (`python3 -m sim.stability --only cp_replica`), phase margin -11.3 degrees against 45 |
| The bank's bit 4 capacitors drawn at 2.02 um instead of 2.85 um | `tests/faults/bank_msb_half.patch` | LVS in `signoff/bank.toml` |

The first four are short own checks rather than a rerun of the bench that holds the row, because
signoff reruns that bench at every corner of the row, hours of CPU for the `blocks` bench.

### Drawn bank

The bank and mode switch are the one drawn block, and every bench of `signoff/pll.toml` simulates its
extraction (capacitance only). `layout/bank.py` places the kit's PCells for every device of
`analog/bank.spice` and draws their wiring. A unit row is a p MIM, its 4 um switch and an n MIM, mirrored
about the switch. The units of a group share their bottom plates, and the groups stand in one column in
the order 4 3 2 1 0 1 2 3 4. Each group's switch nodes stay inside its own rows: the switch's staggered
contacts rise straight to the group's Metal5 plate, and its rhigh rest heads lie beside that plate. Gate
lines pass every unit alike under the p plates, and the channel beside the array carries only DC lines.
Every unit's n node has a hold to vss, a tongue of the switch's own diffusion under its gate strap,
which conducts only while the bit is closed, so a closed node stays at ground when the oscillator
starts (`doc/notes/bank-closed-node-hold.md`).
The mode switch sits at the secondary's pins on TopMetal1 buses strapped to every diffusion strip. The
estimated wiring from the core to the bank (`RWP`, `RWN`, `XCWP`, `XCWN`, and `XCSP`, `XCSN` on the
secondary) and the drawn paths' resistance inside it, which extraction does not give yet, sit in
`analog/vco.spice` (`doc/notes/bank-path-resistance.md`). Magic lists every finger of a transistor as a
device of its own, so `signoff/pll.toml` simulates the extraction with each transistor's identical parallel
fingers merged into one instance counted by `m` (`layout/merge_parallel.py`). That leaves every device
and capacitor as extracted, and one oscillator run at tt took 5.8 CPU seconds on it against 11.1 on
Magic's netlist and 4.4 on the schematic, with the same frequency to seven digits.

`signoff/bank.toml` (kind analog, with the locked `signoff/bank.limits.toml`) runs DRC, LVS and extraction
and the bench `bank_ac` (`benches/bank_ac.sp`). It drives the primary differentially at the tank's common
mode through the estimated wiring, reads the admittance from both sides' currents, lets the bank's own devices set the secondary's bias, and reads the
mode switch's resistance from a sweep of its own. It reads the low mode at every code, writes each code's
capacitance and Q to `bank_ac.dat`, and prints the largest and smallest step from a code to the next over
the mean step; `python3 -m model.tank --bank FILE` puts such a table into the tank equations in place of
the binary units. The figures below are from `signoff run signoff/bank.toml` in the clean-clone run of 590bdb1
(extracted) and `signoff sim signoff/bank.toml bank_ac --schematic` on the same commit.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Capacitance ratio, code 31 over 0, 4.8 GHz, extracted | 3.0 or more | 3.188 | 3.341 | 3.015 |
| Same, schematic |  | 4.08 | 4.27 | 3.85 |
| Code 0 / code 31 at 4.8 GHz, extracted (fF) |  | 65.8 / 209.9 | 68.5 / 228.7 | 63.3 / 190.7 |
| Same, schematic (fF) |  | 49.0 / 199.6 | 51.1 / 218.4 | 46.9 / 180.4 |
| Q, codes 0 / 31, 4.8 GHz, low mode, extracted |  | 63.2 / 27.1 | 61.5 / 18.0 | 58.3 / 36.4 |
| Q, codes 0 / 31, 7.68 GHz, high mode, extracted |  | 72.1 / 17.0 | 68.9 / 11.3 | 68.9 / 22.7 |
| Mode switch on resistance at 7.68 GHz, without its drawn path (ohm) |  | 1.43 | 1.96 | 1.20 |
| Largest / smallest step from a code to the next over the mean step, extracted |  | 1.059 / 0.966 | 1.056 / 0.968 | 1.062 / 0.964 |
| Same, schematic |  | 1.010 / 0.998 | 1.008 / 0.998 | 1.013 / 0.997 |

Reading the admittance from both sides lowered the extracted ratio by about 0.12 against the p side
alone, which the earlier figures used, because the drawn n side carries more capacitance than the p
side. The fast corner keeps 0.5 % over its row.

The layout measures 152.8 by 147.5 um (22,532 um2) and Magic extracts 1063 fF of wiring capacitance.
DRC and LVS are clean. The steps scale with weight because every unit carries the same devices on its
switch node and each group's rest head grows with the group (`doc/notes/bank-even-steps.md`); the
drawing's history is in `doc/notes/bank-extracted-capacitance-ratio.md`.

![bank layout](doc/plots/bank_layout.png)

### CI time

A clean-clone `.ci/run` of commit 147404c, on 8 cores with nothing else running, took 73 minutes
(4366 s), and the machine counted about 565 CPU minutes. It ended `SIGNOFF PASS` for the bank and
`SIGNOFF OPEN` for the loop, with the two rows of `signoff/pending` missed and the 368 tests passed.
CI's own run of 5a287c4, the same benches with 37 `pfd_cp_settled` samples at slow and -40 C and
none at fast and 125 C, passed in 4280 s. That is inside CI's limit of 120 minutes, but over the
specification's aim of 30 minutes and 220 CPU minutes, and a machine half as fast as this one would
not end within the limit (`ci_time` in `signoff/pending`).

signoff starts every bench, corner and sample at once, so the wall time is close to the CPU time over
the cores, and the faults run after every bench. The tests run beside the sign-off (`make check`). The
`loop` bench's runs are raised above the other benches' (`sim/bench.py`), because its fit, calibration
and lock runs are the longest chain. Each bench makes every run it reads: at each corner `blocks` and
`loop` both fit the target bands and run the model's block benches and the pump, and `noise` runs the
`loop` bench's calibration again at tt. In the run of 147404c, by each bench's own count, `loop` took
211 CPU minutes over its three corners, `blocks` 123, `noise` 26, `logic` 11 and `stability` 10. One
`pfd_cp_settled` sample alone took 171 CPU seconds at slow and -40 C and 144 at fast and 125 C, so its
40 samples take about 105 CPU minutes, as the 37 at slow and -40 C did before
(`doc/notes/ci-time-limit.md`). The settling runs are the lever that is left within one bench. A grid
of breakpoints around the compared edges with a looser step passed the half-step check at fast for
about 12 minutes a run but not at slow, where the pump pulses run past the grid
(`doc/notes/settle-half-step.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per leaf block, and the levels `vco`, `osc_div` (bias, oscillator, CML dividers and buffer as wired in the loop) and `pll` |
| `benches/` | ngspice decks; `benches/behav/` holds the behavioural oscillator and dividers of the settling run and the wrapper that runs `pll_ctrl` in it through d_cosim |
| `sim/` | ngspice runner, measurements, oscillator fit, lock runs, the mode table (`modes.py`) |
| `model/` | tank equations, loop equations, the real-number loop in SystemVerilog, the noise budget and its plot |
| `rtl/`, `rtl/tb/` | `pll_ctrl`, the logic's top `pll_logic` with its clock divider, and their testbenches |
| `layout/` | the bank's KLayout script, the merge of its extraction's parallel fingers (`merge_parallel.py`) and the script that draws `doc/plots/bank_layout.png` from its GDS |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest tests, with the inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its template and figures, design review, notes on design failures, plots and their scripts |
