Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults they could show. A second reading of
the plan added six cases on the logic, the detector and the model comparison. The table keeps each
failing case, how serious it was, what we changed, and the bench, run or pending item that covers it.
Where a part is not built yet, its entry in ``signoff/pending`` carries the rule from this table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The simple ratio 1/sqrt(1 - k^2) ignores Cc, the secondary's and the open switch's capacitance,
       the winding sense and the shift of the zero-phase point at low Q. With the first values the
       clamped mode fell anywhere from 6.6 to 7.3 GHz (or 10.6 to 11.4 GHz with the other sense).
     - blocker
     - The tank is designed from its full four-node admittance in ``model/tank.py`` with dots at
       p_p and s_p, at Q 10 and 12, MIM capacitance 10 % up and down and two loss splits.
     - ``make tank``; ``make fit``; the range rows of the ``blocks`` bench at every corner.
   * - 2
     - In the clamped mode the largest impedance magnitude within 10 % of 4.8 GHz is only 4 to 7 dB under the wanted
       peak, because it tracks the clamped Q of about 2.5, so a window metric fails or passes by tenths of a dB.
     - serious
     - Mode selection is taken at resonances (falling zero crossings of the impedance phase). The window
       ratio is printed beside it with no limit. Start-up runs kicked towards the unwanted mode at
       codes 0 and 31 are the physical check.
     - ``blocks``: ``lo_mode_sel_db``, ``hi_mode_sel_db``, ``lo_window_db``, ``hi_window_db``,
       ``lo_startup_ok``, ``hi_startup_ok``.
   * - 3
     - Varactors DC-coupled to the tank see its common mode (0.40 V low, 0.65 V high). Low-mode Kvco fell to
       7 to 11 MHz/V from 0.6 to 0.9 V and the bands stopped overlapping.
     - blocker
     - Varactors AC-coupled through cap_cmim with a fixed gate bias that is the same in both modes.
       Divider A is AC-coupled with its own input bias.
     - Kvco against vtune per mode in ``make fit``; the overlap rows.
   * - 4
     - Up and down pulses overlap for the whole reset path, 0.4 to 0.7 ns with the flip-flops'
       reset-to-output time. Current mismatch of 6 to 14 % at the ends of the tune range then gives
       42 to 60 ps of static phase error at the slow corner.
     - serious
     - Budget with the real overlap, a replica loop that equalises up and down current at vtune, and the
       pump checked at vtune 0.35, 0.6 and 0.85 V.
     - ``pfd_cp`` with 20 mismatch samples at the tt, slow and fast corners.
   * - 5
     - A count within one of 64 passes any error under 1.6 %, so a railed loop reads locked and the
       lock-time figure measures only the detector's schedule.
     - serious
     - Lock by phase: 256 cycles with no wide pulse and no slip in the running count of reference
       minus feedback edges. Loss of lock on any slip or on vtune leaving its window.
     - ``logic`` bench: cases ``railed_loop``, ``slip`` and ``frozen_reference``. The transistor lock
       runs judge lock by phase and slips.
   * - 6
     - A phase step settles to 1 % in about 1 us, so the whole transistor loop takes about 35 minutes a
       corner in the high mode, over the time a corner may take in CI.
     - serious
     - Two runs: a settling run with the oscillator and dividers behavioural and fitted at the corner,
       and ten reference cycles on transistors started in lock. The full transistor settle is a make target.
     - ``loop`` bench at every corner. ``make loop FULL=1`` is the whole transistor settle, with its
       estimated cost in the README.
   * - 7
     - The calibration measured Kvco Iunit (R + Rhold) with Rhold 18 to 100 % of R, and a 5-bit pump code
       stepped 17 to 20 %.
     - serious
     - vint held by the ``vmid`` follower (Rhold under 2 % of R), 6-bit pump code with a 7 uA unit, pump
       current a fraction of vdd across an rppd matched to R, counts of 16384 cycles.
     - ``vmid``, ``cp`` and ``bias``; the calibration in ``pll_ctrl`` (``logic`` bench); the bandwidth
       rows from the model in ``blocks``.
   * - 8
     - After calibration at one temperature the loop drifts with it: Icp R moves 0.77 to 1.46 times, and
       the oscillator moves 1.2 to 2.4 % from -40 to 125 C with nothing to recover it.
     - serious
     - vdd/R pump reference, ``vtmon`` comparators that let the logic step the band while locked, and
       a re-search on loss of lock. The datasheet will state the temperature change stored codes tolerate.
     - ``logic`` bench: case ``stale_codes`` (stored codes run on an oscillator 1.8 % off) and the band
       step while locked. The datasheet's statement is not written yet.
   * - 9
     - One count in a 256-cycle window is 0.39 %, so the search could stop up to 0.94 % off, out of
       reach at the slow corner in about one case in nine.
     - serious
     - After the successive approximation, codes c and c+1 are compared over 2048 cycles and the
       nearer is kept, plus the track step of fix 8.
     - ``logic`` bench: cold starts in both modes and the search after reset in the middle of one.
   * - 10
     - No mode input reached the dividers, the buffer or the bias, so the low mode drew 0.69 of the
       high mode's power.
     - minor
     - Per-mode tail code from the mode table, and divider, converter and buffer currents that follow the
       mode in ``bias``.
     - ``loop``: ``lo_power_mw``, ``hi_power_mw`` and ``lo_hi_power_ratio``; ``blocks``: ``out_swing_mvppd``.
   * - 11
     - Several tank figures disagreed with the plan's own equations.
     - minor
     - Recomputed from the four-node model.
     - ``make tank`` against the oscillator bench in ``make fit``.
   * - 12
     - With the open switch's terminals pulled to vdd its drain peaks about 1.63 V above its grounded gate
       at the fast corner.
     - minor
     - Pull-up chosen so no gate sees more than 1.32 V at the largest swing.
     - ``bank_stress`` at fast: the mode switch's largest gate-source or gate-drain voltage 1.27 V, the
       bit 4 switch's 1.28 V (schematic, ``doc/notes/bank-switch-stress.md``).

A second analysis of the tank ratio gave 1.37 to 1.53 for the winding sense we use, against 1.57 to 1.64
from the four-node model. The difference is the open secondary's capacitance, so the tank is designed
over that capacitance's spread (fix 1) rather than taking either number.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In lock the feedback edge coincides with the reference edge that also clocks the logic, so the
       synchroniser samples the Gray counter as it changes and a false slip takes down a healthy clock.
     - serious
     - The Gray counter is to change on the feedback clock's falling edge, with the skew bounded and
       swept in the logic bench.
     - ``pll_fb_counter`` changes on the falling feedback edge; ``logic`` bench case ``skew_sweep``
       (-1.6 to +1.6 ns) with no false slip.
   * - S2
     - With the reset path's overlap at 0.6 ns, a ``wide`` flag on any pulse over 0.5 ns is raised in
       perfect lock at the slow corner, so lock is never reported.
     - serious
     - ``wide`` is derived from the part of the up and down pulses that does not overlap.
     - ``pfd`` block; the project's row ``wide_in_lock`` on ``pfd_cp`` at every corner.
   * - S3
     - A mode change can load a band code that went stale while the other mode ran, and Acquire has no
       timeout, so the loop stays unlocked with no failure reported.
     - serious
     - Track writes its band steps back to the band register, and Acquire times out into a search.
     - ``logic`` bench: cases ``stale_codes`` and ``band_step``.
   * - S4
     - A band step on a live link shifts the transmit clock by several bits while ``locked`` stays set.
     - serious
     - Each band step is authorised by the host through a CTRL bit, with the vtune flags as a warning,
       and ``locked`` is cleared during the step.
     - ``logic`` bench: case ``band_step``.
   * - S5
     - Static phase error is budgeted at the nominal pump code, but calibration can choose 0.45 times
       that current, where the same switch charge costs proportionally more phase.
     - serious
     - ``pfd_cp`` runs at the nominal code 28 and at code 20, the lowest that calibration accepts, and
       prints the worse.
     - ``pfd_cp``: ``static_phase_error_ps``.
   * - S6
     - Ten reference cycles after a step end long before the filter's 330 ns time constant, so a model
       with the wrong C1 still agrees within 5 %.
     - serious
     - The model is also compared with the settling run over its full 2.2 us, and the larger deviation
       is printed.
     - ``loop``: ``lo_model_dev_pct`` and ``hi_model_dev_pct``, the larger of both comparisons.

Review of the first loop
------------------------

The first transistor loop was read as a design review: netlists, benches, the lock measurement and
the CI figures, with short runs of the oscillator, bias, pump and divider benches. The revised plan
was then read again against the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - One varactor section gives an S-shaped Kvco, 37 to 298 MHz/V (low) and 76 to 550 MHz/V (high)
       across vtune 0.3 to 0.9 V at the slow corner, so no pump code holds the bandwidth row across the
       tracking window.
     - blocker
     - Four AC-coupled varactor sections whose gates rest 0.3 V apart, and the vtmon high threshold
       moved in to 0.57 of vdd. Kvco stays within 0.92 to 1.08 of the calibration's secant between the
       thresholds.
     - ``blocks``: the project's rows on ``lo_bw_min_mhz``, ``lo_bw_max_mhz``, ``lo_pm_min_deg`` and the
       same for the high mode; ``doc/notes/vco-kvco-linearity.md``.
   * - 14
     - The ten-cycle run's reference followed the free-running feedback period, so one feedback edge per
       reference cycle held at any oscillator frequency, and the step was never required to shrink.
     - serious
     - A true 240 MHz reference, a 300 ps step, N oscillator cycles in every reference cycle, and a
       correction of at least half of what the loop equations predict, measured against the free-running
       drift. The tank starts from the oscillator bench's own current kick and the loop closes at 50 ns,
       once the oscillator's bias has settled (``doc/notes/tencycle-kick-offset.md`` and
       ``doc/notes/vco-bias-settling-drift.md``).
     - ``loop`` at every corner; ``tests/test_lock.py`` feeds the verdict a step that does not shrink.
   * - 15
     - The low mode was characterised at tail code 2 and run at tail code 3.
     - serious
     - One mode table (``sim/modes.py``) that every bench, the fit, the loop runs, the model and the
       logic's reset values read (``rtl/pll_modes_pkg.sv`` is written from it).
     - ``tests/test_modes.py``.
   * - 16
     - Static phase error of 20.5 to 69.9 ps over 20 samples at tt, set by up and down paths of
       different depth and their mismatch.
     - serious
     - Force lines on the flip-flops' set inputs, five equal inverters from each flip-flop to its switch,
       half-size dummy switches, and codes 28 and 20 checked.
     - ``pfd_cp`` with 20 samples at every corner (1.1 to 21.9 ps; ``doc/notes/pump-static-phase-error.md``).
   * - 17
     - Divider A ran free at 8.8 to 8.9 GHz, the high mode's top at the slow corner.
     - serious
     - Divider A has its own subcircuit with smaller hold pairs, and the divider bench runs each mode at
       the oscillator's measured top plus 5 %.
     - ``blocks``: ``lo_top_div_a_ok`` and ``hi_top_div_a_ok``.
   * - 18
     - The divider and buffer currents did not follow the mode, so the low mode drew 0.86 of the high
       mode's power.
     - minor
     - Mode legs in ``bias`` for divider A, divider B, the converter and the buffer.
     - ``loop``: ``lo_hi_power_ratio``; ``blocks``: swing and duty in both modes.
   * - 19
     - A ``wide`` flag on the raw pulse width is raised on every locked cycle at the slow corner.
     - serious
     - The flag takes the unmatched part of up and dn over about 0.3 ns, held two reference cycles.
     - The project's row ``wide_in_lock`` on ``pfd_cp`` at every corner, and ``pll_ctrl`` inside the
       settling run through d_cosim, whose ``locked`` must rise with ``wide`` low over the run's last
       20 % (``loop``: ``lo_settle_logic_lock_us``, ``lo_settle_wide_at_end`` and the same for the high
       mode).
   * - 20
     - CI took 47 to 70 minutes on 8 cores, because signoff runs every bench and corner at once.
     - serious
     - Each bench's CPU time is recorded in the README beside CI's wall time.
     - ``ci_time`` in ``signoff/pending`` while CI takes over 30 minutes.
   * - 21
     - The settling run's phase error wandered by 6 to 8 ps rms at the slow corner with a maximum step of
       80 ps, so the lock verdict depended on the machine.
     - blocker
     - Maximum step of 25 ps (2.0 ps rms at slow), run of 2.2 us, and the rms printed beside the lock
       figures.
     - ``loop``: the project's rows on ``lo_settle_rms_ps`` and ``hi_settle_rms_ps`` (3 ps at most);
       ``doc/notes/settle-time-step-wander.md``.
   * - 22
     - The oscillator in the loop ran 0.4 to 1.3 % below the fit's lock point.
     - serious
     - The oscillator bench instantiates the loop's own oscillator level (``osc_div``: bias, core, tank,
       CML dividers and buffer with their wiring) at the loop's codes, solver tolerance and time step,
       and the fitted bands are measured 6 ns after the kick. The oscillator's bias goes on settling for
       tens of nanoseconds after that, so one more run a mode reads the settled frequency after 40 ns and
       the fit scales the mode's bands by it (``doc/notes/vco-bias-settling-drift.md``).
     - ``loop``: ``lo_tc_fit_offset_pct`` and ``hi_tc_fit_offset_pct``, within 0.03 % at every corner
       in the clean-clone run of 5612ba9.

Review of the calibrating loop
------------------------------

The calibrating loop was read as a design review: netlists, benches, the lock runs' decks and
verdicts, the logic and the model, the layout script and the documents, with a clean-clone run of
``.ci/run``. Findings 23 to 26, 35 and 38 are mended. The corrected ten-cycle run of finding 25 showed
the model agreement rows to be missed; the model then gained the pump's pulse gain and the tune port
from block benches, and the rows are met in the clean-clone run of bc35ed8. Findings 27 to 30 and 39,
on the logic and its clock, are mended, and so are findings 36 and 37, whose rows hold at every crossing
in ``doc/crossings.md``. Findings 31 to 34 are mended with the drawn bank.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The ``loop``, ``blocks`` and ``noise`` benches shared band runs, the fit and the detector runs
       through a lock file above their run folders, and ``make loop``, ``make budget`` and
       ``make model`` read ``build/fit/CORNER.json`` whenever it existed.
     - blocker
     - Each bench makes the runs that its own figures read, in its own run folder. The ``loop`` and
       ``noise`` benches fit the target band of each mode and its neighbours (``sim.fit.target_fit``),
       and ``blocks`` makes the whole fit from its own band runs. Outside signoff a whole fit older than
       any circuit, bench or the fit's code is made again, by make's prerequisites and by
       ``sim.fit.load_or_make``.
     - ``tests/test_fit.py`` (a target fit stays in its own folder and gives the same result twice; a
       stale fit is made again); the ``blocks``, ``loop`` and ``noise`` benches run alone at tt with
       ``signoff sim`` gave the row figures that the same benches gave at tt in the clean-clone run of
       0aebd8f.
   * - 24
     - CI took 86 to 119 of its 120 minutes in the landing runs, on a chain of the shared fit, 2.2 us
       settling runs at a 25 ps maximum step and the faults.
     - blocker
     - The settling run starts at the lock voltage and ends 0.44 us after ``locked`` rises (1.53 us in
       all at the 25 ps step, which the half-step check kept). The ten-cycle run closes its loop at 35
       ns and stops once ten cycles are whole (82 ns). Each bench fits only what it reads, the detector
       and pump deck runs fewer passes, and the noise budget runs at tt alone.
     - The README's CI time table from the clean-clone run; ``doc/notes/settle-half-step.md``;
       ``ci_time`` in ``signoff/pending`` while CI takes over 30 minutes.
   * - 25
     - The ten-cycle run took the free-running period from two feedback periods near 40 ns while the
       core's bias and the reference receiver's input coupling still settled, which credited about
       12 ps of drift to the loop at slow in the high mode.
     - serious
     - The reference starts at mid-supply. The free-running feedback edges come from a settling curve
       fitted to the oscillator's own edges from 20 ns to the loop's close at 35 ns, against the
       reference edges as measured. With the drift taken off, the transistors correct about two thirds
       of what the loop equations predict at slow. The model takes the pump's charge over a pulse train
       into the free filter, the oscillator's load on vtune and the varactors' lag from block benches
       at its corner, and the settling run's reference starts at mid-supply too.
     - Control runs with the detector never enabled read -1.4, -1.8 and -0.4 ps (slow high, slow low,
       fast high, ``doc/notes/tencycle-control-run.md``); ``tests/test_lock.py`` (a known settling edge
       train); the model agreement rows (7.6 to 15.5 %, clean-clone run of bc35ed8);
       ``tests/test_model.py`` (pump gain, tune load and lag against the equations, known answers of
       the pulse-train and tune-step readings); ``doc/notes/model-pump-gain-and-tune-port.md``.
   * - 26
     - The lock runs took their pump code from 28 Kplan / K, which leaves out the unit current and the
       resistance that ``pll_ctrl``'s count target holds, and their band from the fit rather than from
       the band search. At slow the low mode ran 12 % under the chip's gain, and the high mode on
       band 13 where ``pll_ctrl`` chose band 12.
     - serious
     - The lock runs and the noise budget take the band and pump code that ``pll_ctrl`` stores running
       around the model fitted in the same bench (``sim.loop.calibrated``). A band stored outside the
       fitted ones is fitted with its neighbours and the calibration runs again. The Python arithmetic
       beside the logic's codes now holds the unit current and resistance factor.
     - ``tests/test_stored_codes.py`` (the codes handed to every lock run are the stored ones);
       ``tests/test_model.py`` (the Python arithmetic gives the codes that ``pll_ctrl`` stores on the
       slow corner's parameter file); ``loop``: ``lo_settle_band``, ``lo_settle_pump_code`` and the same
       for the high mode.
   * - 27
     - In the cycle after a CTRL write that changes the mode or starts a calibration, STATUS still shows
       ``locked`` and ``done`` from the sequence before. After the third Acquire timeout ``done`` and
       ``failed`` are set together.
     - serious
     - Fixed. From the cycle after such a write STATUS reads ``locked``, ``done``, ``failed`` and
       ``step withheld`` as 0, and ``locked_o`` is low, until the new sequence reaches Locked or Failed.
       ``failed`` clears ``done``. The datasheet's host sequence polls for locked or failed.
     - ``logic``: ``status_after_write``, ``poll_after_mode_change``, ``third_timeout``;
       ``doc/notes/logic-status-after-write.md``.
   * - 28
     - A start-calibration write that lands in the one-cycle Mode state is lost, so CTRL 0x1B and then
       0x1F two cycles apart ends in Settle on stale codes.
     - serious
     - Fixed. Mode keeps a request that arrives in its own cycle, and the sequencer returns to Mode and
       searches.
     - ``logic``: ``start_in_mode_state``; ``doc/notes/logic-start-in-mode-state.md``.
   * - 29
     - Bands 15 and 16 do not overlap between the vtmon thresholds at slow (-9.0 % low, -8.1 % high),
       so a target in the gap steps the band back and forth, dropping ``locked`` each time.
     - serious
     - Even carry steps in the bank (finding 31). The ``blocks`` bench runs both sides of every carry
       (3 to 4 up to 27 to 28) with vtune at the two vtmon thresholds, and the smallest overlap is a
       project row at every corner in both modes. A step back to the band just left waits for 1024
       locked cycles with vtune inside the window since that step, and STATUS bit 6 shows a withheld
       step.
     - ``blocks``: ``window_overlap_low`` and ``window_overlap_high`` (30 % or more);
       ``tests/test_osc.py`` (even steps, a wide carry, a missing run); ``logic``: ``gap_at_carry``;
       ``doc/notes/logic-band-bounce.md``.
   * - 30
     - The logic's 120 MHz clock, the reference divided by 2, exists only in the settling run's wrapper.
     - serious
     - Fixed. ``pll_logic`` divides ``ref_i`` by 2 in a flip-flop held low by reset, so the logic
       clock rises one clock-to-q after every second reference edge. The flow times it as a generated
       clock, and the settling run uses it.
     - ``logic``: the reset test on ``pll_logic``, which also counts the logic clock; ``flow``: the
       slack at slow and fast; ``loop``: the settling runs.
   * - 31
     - Every bit of the bank's schematic carries one rest resistor and one pull-down whatever its weight,
       so the carry into bit 4 is 2.07 times the mean step, and the tank model takes the bank as exactly
       binary.
     - serious
     - Each unit group has its own switch nodes and an rhigh rest head a side that grows with the
       group, on a per-bit rest line driven to vm while open and to ground while closed; the pull-downs
       are gone. The bank's bench reads every code and prints the largest step over the mean, and the
       tank equations can take its table (``python3 -m model.tank --bank``). The band plan with the
       drawn bank is measured by the ``blocks`` bench.
     - ``bank_ac`` at every corner (largest step within 1.07 of the mean extracted, 1.03 schematic);
       ``tests/test_bank.py``; ``doc/notes/bank-even-steps.md``.
   * - 32
     - The drawn bank's node tracks run side by side at 0.65 um pitch, so each step depends on the code
       (7 to 8 is 2.32 times the mean step).
     - serious
     - Switch nodes kept inside their groups' rows, only DC lines in the column, and every bench of
       ``signoff/pll.toml`` on the extraction.
     - ``bank_ac`` on the extraction at every corner; the ``blocks`` and ``loop`` rows.
   * - 33
     - The drawn mode switch reaches the secondary through 0.39 um Metal3, about 15 to 18 ohm against its
       own 2.14 ohm, which capacitance-only extraction does not see.
     - blocker
     - The switch at the secondary's pins on 2.5 um TopMetal1 buses strapped to every diffusion strip,
       0.26 ohm a side on average, and the drawn paths' estimated resistance in ``vco.spice``.
     - ``doc/notes/bank-path-resistance.md``; the range, mode-selection and start-up rows of
       ``blocks`` on the extracted bank.
   * - 34
     - ``layout/bank.py`` carries a general placer, router and checker, which put findings 32 and 33 into
       the drawing.
     - minor
     - A script for this block alone: the unit, the groups, the mode switch and a channel for DC
       lines, with no placer, router or checker of its own.
     - ``layout/bank.py``; signoff's DRC and LVS.
   * - 35
     - Notes and the pending list cited a branch and a commit that the repository does not hold, the
       crossings document held an absolute path and a cut error, and the README said nothing was
       extracted while its flow rows are.
     - serious
     - The bank's note and the pending list give only this revision's runs. The crossings were run again
       from a clean clone of the project. The README says which figures come from an extracted layout.
     - ``doc/crossings.md``; ``doc/notes/bank-extracted-capacitance-ratio.md``.
   * - 36
     - At slow and cold the output buffer gives 274 mVppd against 400, because the beta multiplier's
       reference falls there while the buffer's loads rise with R.
     - serious
     - The buffer's current is copied from the vdd/2 reference across rppd, and its loads were raised so
       that the slow corner keeps its margin. The crossings run of 6c32499 gives 482 mVppd there and
       456 mVppd or more at every crossing.
     - ``doc/notes/outbuf-slow-cold-swing.md``; ``doc/crossings.md``; ``blocks``: ``output_swing``.
   * - 37
     - At fast and hot the detector and pump give 32.7 ps of static phase error at code 20 and vtune
       0.32 V without mismatch, and the bench never counts the filter's own leakage.
     - serious
     - The pump's idle current into vtune is 0.7 nA, worth 0.02 ps. The error came from the dump
       buffer's offset at low vtune, where its PMOS pair ran in triode at 125 C, and the pair is now
       8u/4u at the same area (12.5 ps at fast_hot in the crossings run of 6c32499). The detector deck adds
       the filter node's leakage to the charge it integrates.
     - ``pfd_cp`` at every corner; ``doc/notes/pump-fast-hot-dump-offset.md``,
       ``doc/notes/pfd-cp-filter-leakage.md``; ``doc/crossings.md``.
   * - 38
     - ``make loop CORNER=ss MODE=hi`` stopped with "unknown corner 'ss'", ``make bank`` had no
       ``PYTHON_EXE``, the README had no two-command start, and ``.ci/run`` installed into the system
       Python.
     - minor
     - tt, ss and ff accepted beside tt, slow and fast, with one line naming the valid corners for any
       other name. The Makefile gives ``PYTHON_EXE`` its default, every target makes ``.venv`` from
       ``requirements.txt`` where none exists, and ``.ci/run`` and signoff's benches use it. The README
       opens with ``make loop`` and ``make check``.
     - ``tests/test_spice.py`` (the corner names and the one-line refusal); the clean-clone run of ``.ci/run``, which makes ``.venv`` through ``make env``;
       ``make loop`` in a fresh clone with an empty HOME, which made ``.venv`` and locked the high
       mode at tt in 25 minutes.
   * - 39
     - The logic bench's parameter files come from the design before the dump buffer, the bank wiring
       and the fit's scaling changed, and no case reaches the gain calibration's failure or the third
       Acquire timeout.
     - minor
     - Fixed. ``make logic-cases`` writes the files from the model's parameters at slow, made from the
       circuits, and each names its revision. Cases for both failure paths.
     - ``logic``: ``gain_failure``, ``third_timeout``; ``tests/test_logic.py`` (the files' headers and
       transforms).

Review of the drawn bank in the loop
------------------------------------

The loop with the drawn bank's extraction in every bench was read as a design review: the bank's
netlist, layout script and extraction, the core, coils and pump netlists, the settling runs'
waveforms at every corner, the start-up and stress runs, and a clean-clone run of ``.ci/run``.
Findings 40, 41, 43 and 45 are mended, except the beta multiplier's gain margin, which the stability
benches of finding 40 found short. Findings 42, 44 and 46 are open. In the clean-clone run of 590bdb1
every row that these findings name was met at every corner, and the high mode's model agreement at
slow was missed (21.2 % against 20), which is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The pump's replica loop rang. After a 20 uA, 1 ns kick into vtune at fast, ``vrep`` grew 1.6
       times every 50 ns at 37 MHz, and the settling runs carried the limit cycle on vtune (3.0 mV at
       36 MHz at fast in the high mode, a spur near -38 dBc that no row saw). No bench measured a loop
       inside a block.
     - blocker
     - A 3 pF Miller capacitor with a 2 kohm nulling resistor across the replica leg
       (``doc/notes/pump-replica-compensation.md``). Every loop inside the blocks has a stability
       bench: loop gain by double injection at a 0 V opening, phase and gain margin, and a kick whose
       decay is printed. The benches found the dump buffer at 25 degrees and the bias reference
       amplifier at 35 degrees at fast, mended with a 16 kohm zero resistor and a 1.35 pF dominant
       pole, and the beta multiplier 5.3 dB under unity at DC, which is its own DC gain in moderate
       inversion and needs a redesign of the bias block (``doc/notes/loop-stability.md``). The
       settling run prints the largest tone on vtune's cycle means as an estimated spur.
     - ``stability`` at every corner, with phase margin and gain margin rows for each loop; the fault
       ``pump_miller_removed``; the ``loop`` rows ``settle_tone_low`` and ``settle_tone_high``;
       ``signoff/pending`` (``bias_beta_gain_margin``). The stability benches have not been run at
       the crossings.
   * - 41
     - The settling run's step failed its own half-step rule at fast: 25 ps with ``trtol=7`` and its
       half differed by 0.74 ps rms and 5.8 ps of final error, and the kept setting gave the
       ``lock_high`` miss.
     - serious
     - Each corner's setting is accepted by a high-mode pair at the setting and at half of it, within
       0.5 ps on rms and drift and 1 ps on the final error. 25 ps with ``trtol=7`` failed at every
       corner with the pump stable, and 25 ps with ``trtol=1`` passed at every corner
       (``doc/notes/settle-step-pairs.md``).
     - The pairs in that note; ``loop``: ``lock_high`` and ``settle_wander_high`` at every corner.
   * - 42
     - The coils carry no capacitance, which would take the low mode's top, 1.4 % over its row at
       fast, under it.
     - serious
     - Open. Both coils as pi models with their capacitance, and the tank centred again with 3 % at
       every corner and crossing.
     - Not covered yet.
   * - 43
     - At fast the closed bit 4 switch saw 1.347 V across its oxide, because a closed node rested at
       ground only through its group's rest head.
     - serious
     - Every unit has a hold from its n node to vss, a tongue of the switch's own diffusion under its
       gate strap, on only while the bit is closed (``doc/notes/bank-closed-node-hold.md``). The bank's
       bench now reads the admittance from both sides, because the drawn n side carries more
       capacitance than the p side.
     - ``bank_stress``: ``bank_switch_oxide`` at fast; ``signoff/bank.toml``: the ratio and the largest
       step over the mean.
   * - 44
     - An open rest line's weak driver leaves a just-opened node at 0.036 V at the end of the count
       settling at slow and cold.
     - minor
     - Open. A rest-line driver that settles within the count settling.
     - Not covered yet.
   * - 45
     - The high mode's start-up at code 31, slow, passed on a swing that was still growing through the
       judged window.
     - minor
     - The start-up runs last until the envelope is flat (9 ns low, 14 ns high) and are judged over
       their last 2 ns, and a run whose swing moved over 5 % against the 2 ns before fails
       (``doc/notes/oscillator-startup-window.md``).
     - ``blocks``: ``lo_startup_ok``, ``hi_startup_ok`` and the printed growth; the fault
       ``mode_gate_inverted``.
   * - 46
     - The crossings were last run before the bank was drawn again and the coils, core and pump changed.
     - serious
     - Open. Each block's shortest bench, the stability benches and the bank's benches run again at
       the four crossings.
     - ``signoff/pending`` (``crossings``).
   * - 47
     - Slow, -40 C, mismatch: up to 49.8 ps.
     - serious
     - Fixed. Single-stage flip-flops clocked from the pins drive the pump directly. The spread is
       now the pump's; 20 samples give 0.7 to 24.0 ps.
     - ``pfd_cp_settled``
   * - 48
     - Fast, 1.26 V, 125 C, code 20, mismatch: -33.0 ps; dump node 12 mV above vtune.
     - serious
     - Fixed. Two-unit PMOS tail, 6u/6u pair, 3u/16u load, 0.86 pF Miller; 20 samples give 2.8 to
       19.6 ps.
     - ``pfd_cp_settled`` at 125 C
