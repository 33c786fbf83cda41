# The logic clock divided inside the IP

## Seen
The logic's 120 MHz clock, the reference divided by 2, existed only as a flip-flop in the settling
run's wrapper. Neither the analog level nor `rtl/` held a divider, and the flow timed `clk_i` as a
free clock at a port, so the clock's phase to the reference and its delay were nowhere defined.

## Fix
`rtl/pll_logic.sv` is now the logic's top. It takes the buffered reference on `ref_i`, divides it by 2
in one flip-flop and clocks `pll_ctrl` from it. Reset holds the flip-flop low, so the logic clock
rises one clock-to-q (plus the tree) after every second rising reference edge, counting from the first
one after reset is released. The feedback counter relies on that phase, because it changes on the
falling feedback edge to stay clear of the reference edge that clocks the logic.

The SDC creates a 240 MHz clock `reference` on `ref_i` and the generated clock `clk`
(`-divide_by 2`) at the output of a kit buffer, `clock_buffer` (`sg13g2_buf_4`), placed right after
the divider flop. We put it there and not on the flop's own output, because the tree builder stops on
a generated clock at a divider's output on this kit. The buffer is marked dont_touch in the SDC, so the
flow's buffer removal keeps it, and simulation sees a plain wire in its place. The host and analog
input budgets and the feedback crossings stay as they were, now relative to the generated clock.
`fb` stays asynchronous to both, with its 4 ns bounds and no hold check across.

The reset test now drives `ref_i` at 240 MHz and also counts the logic clock itself. A copy of the top
whose divider had no reset gave 1 unknown bit (the clock) and none at the outputs, because pll_ctrl's
own reset keeps every output known while its clock sits at X.

## Timing
The flow bench (`python3 -m sim.flow`) on commit 6db71e0, on one core in 787 CPU seconds, extracted
layout, 5 % derate:

| Figure | Before (590bdb1 in CI; cells, area and power of 20c5765) | With the divider |
|---|---|---|
| Routing / antenna violations | 0 / 0 | 0 / 0 |
| Setup / hold slack, slow (ns) | 0.283 / 0.305 | 0.164 / 0.299 |
| Setup / hold slack, fast (ns) | 1.302 / 0.096 | 0.832 / 0.096 |
| Cells, area without fill (um2) | 4070, 53,327 | 4048, 52,523 |
| Power at slow / fast, default activity (mW) | 4.33 / 6.65 | 3.79 / 5.81 |

At slow the logic clock reaches its registers 1.20 ns after the reference edge (0.41 ns in the divider
flop, 0.24 ns in its buffer, then four tree levels of about 0.13 ns). The host's 2 ns input budget
counts from that arrival, so the reset's release comes later than before. The worst slow setup path is
now that release into the feedback counter under the 4 ns bound from `clk` to `fb` (0.16 ns). The
divider flop takes the release on the reference edge half a logic cycle after the clock edge, and its
recovery check has 0.23 ns of slack at slow (from the flow's `6_corner_paths.rpt`).

The timer carries no switching activity through the divider flop. A first run of the same design
without the setting below gave the logic clock's tree zero activity and 0.82 / 1.25 mW. `flow/corners.tcl`
now sets the clock buffer's output to two transitions per 8.33 ns before the power report.

## Settling run
The wrapper now carries `pll_logic` with the reference as `ref_i` and forces the same flops through
`dut.control`. The first try (on the working tree based on 64e49ea) left the divider low, as reset
leaves it, and `locked` rose one reference cycle earlier than before (1.0929 against 1.09706 us). The
buffered reference is high from the operating point, so the wrapper's old flip-flop, which had no
reset, toggled at time zero and the logic's first rising clock edge came at the second rising
reference edge. The wrapper now sets the divider high while reset is low, before it loads the other
flops, because that rising clock edge resets pll_ctrl's flops. Driven alone in Icarus with the
reference high from 1 ps, the old and the new wrapper then give the same `observe` trace.

One high-mode settling run at tt of each wrapper (schematic, bank extracted, the same fit and stored
codes, band 15, pump 23), the old one on the working tree based on 64e49ea and the new one on 6db71e0, gave:

| Figure | Wrapper's own divider | Divider of `pll_logic` |
|---|---|---|
| `locked` rose (us) | 1.09706 | 1.09706 |
| Final phase error (ps) | -1.67719 | -1.67719 |
| rms over the judged window (ps) | 0.149367 | 0.149367 |
| Drift (ps) | 0.270725 | 0.270725 |
| Cycles, time points | 365, 104403 | 365, 104403 |
| Wall minutes of the settling run, one core | 22.8 | 23.7 |

Every one of the 25 figures that `sim.loop.settle` prints (tone and spur included) came out the same.
The low mode and the other corners were not run.
