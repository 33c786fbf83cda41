# Settling run: pll_ctrl through d_cosim

## How it runs
The settling run (`benches/settle.sp`) carries the logic in Icarus through ngspice's d_cosim. The
wrapper `benches/behav/pll_ctrl_cosim.sv` feeds `pll_logic` the buffered reference, whose own divider
makes the logic's clock, and `fb`, `wide`, `vt_lo` and `vt_hi` of the transistor blocks. The codes of the deck
stay static, and the logic's outputs are only observed. `sim.loop.settle` compiles the wrapper with
the run's mode, band, tail and pump codes (`iverilog -g2012`) into the run folder before the runs.

| Vector | Bits, first node first |
|---|---|
| `sense`, into the logic | ref, fb, wide, vt_lo, vt_hi |
| `observe`, out of the logic | locked, band[4:0] |

d_cosim maps the first node of a list to the most significant bit, so each side is one vector.
The bridges switch at vdd/2 with 1 ps delays, and the outputs rise in 20 ps.

## Start in Acquire
`pll_ctrl` resets into Wake, which lasts 2 us before Mode and Settle. The wrapper therefore pulls
reset low at 10 ps, writes Acquire, its 480-cycle timer, the mode and the run's codes into the
sequencer, code registers and output flops while reset is still low, and releases reset at 30 ps.
The reset branch acts only on a falling reset edge, so the written values hold, and the first
clock edge after the reference starts at 1 ns starts from them. The product module is unchanged.

## Time step
ngspice lowers `trtol` from 7 to 1 for the whole circuit as soon as it holds an XSPICE device. We
set `xtrtol=7` in the deck, so the run keeps the time-step control that its 25 ps step was chosen
with.

## Figures
| Figure | Meaning |
|---|---|
| `settle_logic_locked` | 1 where `locked` is high in the middle of every reference cycle of the judged window |
| `settle_logic_lock_us` | time `locked` first rose |
| `settle_band_steps` | changes of the band code, sampled in the middle of each reference cycle |
| `settle_wide_at_end` | 1 where the detector's `wide` rose in the judged window |

The lock verdict `settle_locked` also asks for `locked` held, no band step and `wide` low over the
judged window. The `wide` column came after the result below. The run now ends 0.44 us after
`locked` rose and judges those 0.44 us (see the note on the settling run's half-step check); the
result below is of the earlier 2.2 us run, judged over its last 20 %.
The logic has no slip output, so no slip figure of the logic is printed. It counts slips only
inside its lock detector and shows a loss of lock after Locked in STATUS.

## Result
One run of `benches/settle.sp` at tt, low mode, 2.2 us at a 25 ps maximum step, schematic, with the
oscillator fit of the `loop` bench at tt, beside the same run without d_cosim on the same machine:

| Figure | With pll_ctrl | Without |
|---|---|---|
| `locked` rose (us) | 1.768 | |
| Band steps | 0 | |
| Final phase error (ps) | -4.15 | -3.78 |
| Drift of block means (ps) | 0.56 | 1.54 |
| rms over the last 20 % (ps) | 0.33 | 0.65 |
| Peak phase error (ps) | 816 | 815 |
| Slips | 0 | 0 |
| Time points | 103174 | 103264 |
| CPU minutes, placing run included | 42.5 | 42.0 |

The phase errors of the two runs agree within 2 ps in every cycle. The error last exceeded 300 ps
at 0.71 us, and `locked` rose 1.06 us later, about the 128 clean logic cycles that the detector
needs after the last `wide`. That leaves 0.43 us of the 2.2 us run after lock.
