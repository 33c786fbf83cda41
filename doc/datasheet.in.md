# mobius-duplex datasheet

mobius-duplex is an integer-N charge-pump PLL for IHP SG13G2 at 1.2 V, the transmit clock of a
serial-link PHY with lanes at 4.8 and 7.68 Gb/s. It multiplies a 240 MHz reference by 20 (low mode,
4.8 GHz) or by 32 (high mode, 7.68 GHz), and its CML output buffer hands the serializer the half-rate
clock of 2.4 or 3.84 GHz.

Both rates come from one class-B LC oscillator with a dual-mode tank. A secondary coil is coupled to the
primary magnetically (k = 0.78) and through a capacitor on each side. A switch across the secondary
picks the resonance: open for 4.8 GHz and closed for 7.68 GHz. A 5-bit capacitor bank sets the band, and
the control logic `pll_ctrl` searches for the band, calibrates the pump current against the oscillator's
gain so that the loop holds the specification's bandwidth of 3 MHz (closed-loop, −3 dB), and detects
lock. The loop is type II and third order, with a tristate detector, a current-steering pump of 6-bit
code and a second-order filter.

The macro consists of the analog level `pll` (`analog/pll.spice`) and the logic `pll_logic`
(`rtl/pll_logic.sv`), which holds the logic's clock divider and `pll_ctrl` (`rtl/pll_ctrl.sv`). The coils are pi models outside the drawn block, and only the bank with its mode
switch is drawn so far.

## Ports

These are the ports that the chip connects. Every analog port is referred to `vss`.

| Port | Direction | Level | Description |
|---|---|---|---|
| `ref_in` | input | `pll` | 240 MHz reference, AC-coupled inside the receiver |
| `out_p`, `out_n` | output | `pll` | half-rate CML clock, 2.4 or 3.84 GHz, to the serializer |
| `vdd`, `vss` | supply | both | 1.2 V ±5 % |
| `rst_ni` | input | `pll_logic` | reset, active low, asserted asynchronously |
| `addr_i[3:0]`, `wdata_i[7:0]`, `we_i` | input | `pll_logic` | register port, synchronous to the logic clock |
| `rdata_o[7:0]` | output | `pll_logic` | read data of the address given one clock cycle earlier |
| `locked_o` | output | `pll_logic` | high while the loop is locked |
| `clk_o` | output | `pll_logic` | 120 MHz logic clock, for the host's side of the register port |

The two levels are wired to each other as follows. The analog control inputs are static between the
logic's steps.

| `pll_logic` | `pll` | Meaning |
|---|---|---|
| `ref_i` | `ref` | buffered 240 MHz reference, which clocks the logic's divider |
| `band_o[4:0]` | `b4` to `b0` | band code of the bank, a higher code gives a lower frequency |
| `mode_o` | `mode` | mode switch and divider ratio (1 closes the switch and divides by 8) |
| `tail_o[3:0]` | `t3` to `t0` | core tail current, planned as (1 + code) × 250 uA |
| `pump_o[5:0]` | `c5` to `c0` | pump current in units (table of block parameters) |
| `hold_o` | `hold` | ties the filter's integrating node to `vmid` |
| `bias_en_o` | `bias_en` | enables the bias and `vmid` |
| `pfd_en_o` | `pfd_en` | enables the phase detector |
| `force_up_o`, `force_dn_o` | `force_up`, `force_dn` | force the pump during the gain calibration |
| `fb_i` | `fb` | 240 MHz feedback clock, asynchronous to the logic clock |
| `wide_i` | `wide` | the detector saw up without dn, or dn without up, for longer than its threshold |
| `vt_lo_i`, `vt_hi_i` | `vt_lo`, `vt_hi` | vtune below the low or above the high vtmon threshold |

The logic clock is `ref` divided by 2 in a flip-flop of `pll_logic`, 120 MHz. Reset holds it low, and
its rising edge follows every second rising edge of `ref`, from the first one after `rst_ni` is
released, by the flip-flop's clock-to-q and the clock tree. The logic relies on that phase, because its
feedback counter changes on the falling feedback edge to stay clear of the reference edge that clocks
it. The clock leaves on `clk_o`, so the host can run its side of the register port on it. The flow
times it as a clock generated from `ref_i`.

## Modes

| | Low mode | High mode |
|---|---|---|
| Oscillator | 4.8 GHz | 7.68 GHz |
| Feedback ratio | 20 (2 × 2 × 5) | 32 (2 × 2 × 8) |
| Output clock | 2.4 GHz | 3.84 GHz |
| Mode switch | open | closed |
| Reset codes of band / pump / tail | 16 / 28 / 3 | 16 / 28 / 15 |
| Planned oscillator gain at lock | 150 MHz/V | 250 MHz/V |

The divider, converter and buffer currents drop to about half in the low mode. The reset codes come from
the mode table (`sim/modes.py`), which writes `rtl/pll_modes_pkg.sv`.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (1 = high), 2 start calibration (write 1, reads 0), 3 use stored codes, 4 automatic re-search, 5 band step authorise (write 1, reads 0) | 0x19 |
| 1 | BAND_LO | 4:0 band code, low mode | 16 |
| 2 | BAND_HI | 4:0 band code, high mode | 16 |
| 3 | PUMP_LO | 5:0 pump code, low mode | 28 |
| 4 | PUMP_HI | 5:0 pump code, high mode | 28 |
| 5 | BIAS_LO | 3:0 tail code, low mode | 3 |
| 6 | BIAS_HI | 3:0 tail code, high mode | 15 |
| 7 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 vtune low, 3 vtune high, 4 calibration done, 5 calibration failed, 6 band step withheld | 0x00 |

A write to CTRL sets every field at once, so the host always writes the whole word. The search and the
calibration own the band and pump registers of the mode they run in, and host writes to those two
registers are dropped until they end. The calibration writes its results into the same registers, where
the host can read them or overwrite them later.

A CTRL write that starts a calibration, or whose mode differs from the running one, begins a new
sequence. From the next clock cycle STATUS reads locked, calibration done, calibration failed and band
step withheld as 0, and `locked_o` is low, until that sequence reaches lock or fails. Calibration done
stays as the last calibration left it through a mode change on stored codes, because no calibration
runs then, and it is cleared whenever calibration failed is set.

## Start-up and operation

After reset the logic runs the following steps on its own. The times are those of the logic's counters
at 120 MHz.

| Step | What happens | Time |
|---|---|---|
| Wake | bias and `vmid` enabled, filter held at `vmid`, detector off | 2 us |
| Mode | mode switch, divider ratio and the mode's tail code set | one cycle |
| Settle | with stored codes, the mode's band and pump codes loaded and the filter held | 0.5 us |
| Search | without stored codes, or on request: a successive approximation of the band on 256-cycle counts of the feedback clock, then codes c and c + 1 compared over 2048 cycles | about 26 us |
| Gain calibration | vint held at `vmid`, the pump forced up and then down by two units, 16384 reference cycles counted in each state, then the pump code solved | about 138 us |
| Acquire | filter released, detector enabled | up to 4 us |
| Locked | after 256 reference cycles with no `wide` flag and no slip of the running count of reference minus feedback edges | |

CTRL resets to 0x19 (enabled, low mode, stored codes, automatic re-search). The mode table's band codes
do not reach the targets, so after reset the first Acquire fails, and the loop locks the low mode only
after the automatic search and gain calibration. An Acquire that times out starts a
search, and the third timeout in a row ends in failure, with calibration done cleared. A calibration
fails when the search ends at code 0 or 31 still more than one band step off, when the count does not
rise with vtune, or when the pump code it needs is under 20 or over 63.

While locked, a slip sets loss of lock. With automatic re-search the logic then searches and calibrates
again, and otherwise it returns to Acquire. When the reference stops, `locked_o` falls at once, because
the feedback domain counts its own edges since the logic clock last ticked. When vtune leaves the window
between the vtmon thresholds, STATUS shows vtune low or high. A write of CTRL with bit 5 then steps the
band by one code towards the window, which clears `locked` for the hold, the 0.5 us settle and a new
acquisition, and writes the new code back to the mode's band register.

A step back to the band just left waits until the loop has spent 1024 clock cycles (8.5 us) locked with
vtune inside the window since that step. Only locked cycles count, because the settle holds vtune at
`vmid`, inside the window. Until then STATUS shows band step withheld, and bit 5 steps nothing. The rule
matters where the target falls in a gap between two adjacent bands whose ranges between the thresholds
do not meet. The loop then stays locked on one of them with vtune outside the window, instead of
stepping back and forth and dropping `locked` at every step. A new search, or a mode change, clears the
memory of the last step.

## Integration

**Supply.** One supply of 1.2 V ±5 % feeds the analog level and the logic. At tt the whole loop draws
10.3 mW in the low mode and 16.5 mW in the high mode (schematic, run bc35ed8). The flow gives the logic
3.77 mW at its slow corner and 5.79 mW at its fast corner (extracted, run flow_ee27cb5), with the
timer's default switching activity on the data nets rather than one measured on this logic.

**Reference.** The reference enters an AC-coupled, self-biased receiver (600 fF coupling, about
100 kohm of self-bias). The benches drive it through 50 ohm, the loop runs with a 0 to vdd pulse of
30 ps edges, and the receiver's own bench with a sine of 0.3 V amplitude. The specification takes the
reference as clean, with a floor of -150 dBc/Hz.

**Loads.** Each output of the buffer was simulated into 150 fF behind 200 um of wire (40 ohm and 30 fF a
side). In the whole-loop decks the analog outputs that feed the logic (`ref`, `fb`, `wide`, `vt_lo`,
`vt_hi`) were loaded by one `sg13g2_inv_1` each, and the flow times the logic's outputs into 10 fF.

**After reset.** The host releases `rst_ni` while the reference runs, and then drives the register port
on `clk_o`. To calibrate both modes once, it writes CTRL = 0x1D (low mode, start calibration), polls
STATUS until it shows locked or calibration failed, and expects calibration done with locked. It then
writes CTRL = 0x1F (high mode, start calibration) and polls in the same way. A calibration takes about
164 us of counting. From then on a mode change is a write of CTRL = 0x19 or 0x1B, which skips the
calibration and locks on the stored codes within the lock-time row. After it the host polls for locked
or calibration failed, never for calibration done, which no calibration sets then. The host watches
STATUS for calibration failed and for loss of lock, and authorises a band step when vtune low or high is
shown and band step withheld is not.

## Results

Every figure below says whether it comes from the real-number model fitted to block benches of the same
run and corner (model), from the schematic simulated in ngspice (schematic), from the schematic with the
bank's extraction in place of its own (bank extracted), or from an extracted layout (extracted). The
bank is the one drawn analog block, and its extraction holds capacitance only, with the drawn paths'
resistance estimated in the oscillator's netlist. For `pll_ctrl` the RTL takes the place of a schematic,
and its routed layout with OpenRCX parasitics is the extracted one. A limit is the specification's
unless it says project, stretch or repair goal. A cell in bold holds a value that misses its limit.

{{table results}}

The lock rows use two runs of each mode. The settling run keeps the reference, detector, pump, filter
and bias in transistors, with the oscillator and dividers as a phase integrator fitted to the oscillator
bench at the same corner, and `pll_ctrl` running inside it. The ten-cycle run has every block in
transistors and starts in lock with a 300 ps step. The fit scales each mode's bands by the oscillator's
settled frequency after 40 ns over its reading at 6 ns, so the ten-cycle runs sit on the fit's lock point.
The settling run's rms is the
wander of a noiseless run and is no jitter figure. Power is the average supply power of the ten-cycle run.

{{table logic}}

The model takes these block parameters from benches at its own corner. The figures are those of the
model run at tt behind the model's plot below, and of the block benches run alone at tt for the pump's
pulse gain and the tune port.

{{table parameters}}

The bank and mode switch are the one drawn block, signed off on their own as well as simulated in every
loop bench.

{{table bank}}

DRC and LVS of the bank are clean. Wire resistance is not extracted, so the switch's resistance is that
of its devices alone. Its drawn path adds about 0.26 ohm a side, which the oscillator's netlist carries.

### Area

{{table area}}

The macro's area is not estimated yet. The coils and every analog block other than the bank have no
layout and no size figure, so the sum above covers the bank and the logic's cells alone.

### Runs

{{runs}}

## Plots

{{plot lock_model}}

{{plot settle_tt_lo}}

{{plot tuning_lo}}

{{plot tuning_hi}}

{{plot bank_layout}}

{{plot phase_noise_hi}}

## Open items

No release is cut while any of these stands.

- The high mode's settling run at slow deviates from the model by 20.24 % against the 20 % row (model
  against bank extracted, the clean-clone run of commit 147404c), and by 21.2 % in run ci_590bdb1,
  with the dump buffer of that commit. The transistors correct
  the settling run's 100 ps step faster than the model, whose pump gain comes from 300 ps pulses at
  pump code 28. At the stored code and for pulses of 25 to 50 ps the pump gives about 1.05 of its forced
  charge against the model's 0.88.
- The beta multiplier's positive loop gain stays 5.3 to 5.8 dB under unity at DC, against the project's
  10 dB. That is its own DC gain in moderate inversion, and a multiplier in weak inversion is a redesign
  of the bias block.
- The calibration counts the pump's forced current, while over a train of detector pulses the pump
  gives about 0.86 (slow) to 0.95 (fast) of it, so the loop runs somewhat under the bandwidth that its gain
  target aims at (2.44 to 3.13 MHz over the lock window against the target's 3 MHz, within the 2.25 to
  3.75 MHz rows).
- Every block works at the four crossings of the specification's ranges outside the signoff corners,
  with 456 mVppd of output swing or more and 10.8 ps of static phase error or less (schematic, `make
  crossings` on the circuits of commit 58cedaa, without mismatch). That run simulates the bank's schematic rather than its extraction, and
  the stability benches and the bank's own bench have not been run at the crossings.
- With the drawn bank the low mode's top, at code 0 and vtune 0.9 V, stands 1.3 % over the 4.90 GHz that
  the range row needs at the fast corner (4.965 GHz), and the coils carry no capacitance yet. The ratio
  row makes the bank span more than the targets need, so the low-mode target sits near code 4.
- CI took 73 minutes and about 565 CPU minutes on 8 cores in the clean-clone run of 147404c, against
  the specification's aim of 30 minutes; a machine half as fast would not end within CI's limit of
  120 minutes.
