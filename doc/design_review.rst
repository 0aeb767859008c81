Design review
=============

The findings below come from a design review of the plan held before any design work, by readers who had no
part in the plan and were given only the requirements and the plan. Each finding was shown by a concrete case.
The table keeps the case, how bad it is, what we changed and which test or run now covers it. A cover marked *pending* is listed in
``signoff/pending`` and is not yet run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With eight bands of 60 MHz and a search that keeps the band on one side of the target, the target can
       sit 72 MHz from the band centre against a 45 MHz pull range, so tune rails and lock never comes, with no
       ``cal_fail``.
     - blocks the loop
     - Sixteen bands of about 30 MHz, four binary steps and one count of the neighbour band keeping the
       nearer, target at the spread centre when spreading, ``cal_fail`` when the final count misses by more
       than 4. Band overlap row at 40 MHz.
     - ``vco_band_overlap`` and ``vco_low_end``/``vco_high_end`` (vco bench); the logic bench's settings
       group sweeps the target across one band step (F = 768 to 1008) and its unreachable group ends in
       ``cal_fail``.
   * - 2
     - A first-order accumulator leaves the upper sideband of every triangle level at exactly 30 times the
       reference, inside the loop bandwidth for the low levels, so the peak reduction falls to about 10 dB.
     - misses a row
     - Residue DAC in the pump, charge k/16 of Icp for one oscillator period from the top four accumulator
       bits, its gain following the trim and held within 20 %.
     - DAC charge figures in the pumpdac bench; the fraction run with the DAC on and off; ``spectral_reduction``
       (model bench), with the DAC-off case in ``make model-dac-off`` outside the sign-off (8.92 dB at ss).
   * - 3
     - The varactors hang about 0.5 pF on tune, more than the planned C2, and the phase margin drops to 41 to
       51 degrees.
     - misses a row
     - The tune port counts as the last capacitor. C1 48 pF, C2 1.5 pF, R1 7 kohm, R3 about 4 kohm,
       600 uA nominal pump current in 33 uA units. The loop bench measures the tune-port capacitance of the band it locks in, ``make tuning-curves`` that of every band.
     - tune-port capacitance in the loop bench and, for every band, in ``make tuning-curves``; ``phase_margin`` (model bench) and ``model_agreement`` (loop bench).
   * - 4
     - Unsynchronised gain counts of plus or minus one give plus or minus 2 on a difference of about 12, and
       with a 20 % secant error the trimmed bandwidth spans 1.43 to 3.21 MHz.
     - misses a row
     - Both edges of div counted in windows that open on a div edge, staggered varactor bias so the local gain
       stays within 10 % of the secant, C1/C2 = 32, five tune points a band.
     - five tune points of the loop's bands in the loop bench and of every band in ``make tuning-curves``; ``loop_bandwidth`` (model bench) and the logic bench's phase group, eight start phases at
       60 MHz/V. The gain count averages the counts of 192 half-window spans, because a single count
       read 9.2 % low at one start phase (doc/notes/logic-gain-count.md).
   * - 5
     - Lock from two equal 128-cycle windows resolves only 7800 ppm, so a loop railed 1667 ppm off reads as
       locked and a slipping loop is never flagged.
     - misses a row
     - ``wide`` from the pfd when up or dn outlasts 1 ns, lock after 128 clean cycles, loss after 4 wide
       cycles in 128 or a change of one in a Gray-coded div-minus-ref count.
     - ``wide`` is built into the pfd; ``spread_tracking`` and ``lock_time`` (model bench) and the railed
       and slipping cases of the logic bench's drift group. Lock is also gated on the tune window flags, with
       a limit on losses in a row (row 25).
   * - 6
     - The oscillator reaches about 3.45 GHz at ff with tune at vdd, above the planned 3.3 GHz divider row.
       A divider that drops edges makes div look slow and the loop latches in runaway.
     - blocks the loop
     - ``divider_speed`` at 3.5 GHz at every corner, ``divider_follows_vco`` with tune at vdd, BAND resets to
       8, loss of lock parks tune and searches again.
     - ``divider_speed`` (divider bench), ``divider_follows_vco`` (vco bench); at the crossings
       (doc/crossings.rst) the divider counts to 3.7 GHz at ss_cold and 5.0 GHz at ff_hot, and the vco
       bench's divider follows the oscillator at both crossings (``make crossings``).
   * - 7
     - The modulator changed p on the divider edge after which the divider takes it. Routed delay exceeds the
       capture window and 29 to 30 flips two bits, so a split take gives 28 or 31.
     - misses a row
     - p and r launched on the falling edge of div, about 5 ns before the take. The divider bench alternates
       29 and 30 every cycle from kit flip-flops clocked by its own output.
     - ``divider_speed``, the modulator testbench (p and r change only after falling edges), ``lock_typical``;
       the flow's timing of p against div is *pending*.
   * - 8
     - The register block accepted ratios that no band reaches, and without an acquire timeout the sequencer
       neither locked nor failed. A trim override of 0 gave no pump current.
     - blocks the loop
     - Integer mode fixed at N = 30, ratios outside 29.5 to 30.3 refused and flagged, M of zero and trim
       below 8 refused, a 10 us acquire timeout ending in ``cal_fail``.
     - the logic bench's settings group (every refused setting beside its accepted neighbour) and its
       unreachable group.
   * - 9
     - The divider clock stops in reset, when the oscillator fails to start or when the divider is overdriven,
       so a toggle handshake never returns and div-domain state is stale or unknown.
     - blocks the loop
     - Div domain reset asynchronously and released through a synchroniser on div, p held at 0000 until the
       modulator starts, a two-window reference-domain timeout on every div-domain wait.
     - the modulator's reset test (no unknown output after reset); ``logic_reset`` and the logic bench's stops group
       (div stopped in the band search, in a gain window, in lock and across a reset).
   * - 10
     - A transistor loop of about 230 devices at 3 GHz takes about 1.2 s a simulated nanosecond, so a loop
       that settles from a phase error needs 34 to 52 minutes a corner.
     - misses a row
     - Two runs: a settling run with behavioural oscillator and divider fitted at that corner, and
       transistor runs started in lock (50 cycles, and one modulator pattern at tt).
     - ``settling``, ``lock_corners``, ``lock_typical``; each loop bench writes the CPU time per simulated
       nanosecond in its log.
   * - 11
     - A band chosen cold that sits 33 MHz from its centre has 12 MHz left for drift, and the oscillator
       drifts about 25 MHz by 125 C, so the loop rails while running.
     - degrades margin
     - Tune-window comparators at 0.25 and 0.75 vdd flag tune low and high, and with re-band enabled the
       sequencer searches again.
     - comparators built into the filter; the logic bench's drift group shifts the tuning
       curves by 80 MHz with re-band on, and at the crossings
       (doc/crossings.rst) both ends of the oscillator's range keep at least 25 MHz of margin at ss_cold
       and ff_hot (``make crossings``).

Second review of the plan
-------------------------

These cases were found later by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - In lock the div and ref edges line up, so a Gray count on clk_div changes just as clk_ref samples it.
       With clock skew near the counter's clock-to-output delay, jitter or the 333 ps spreading step makes the
       sample alternate between n and n + 1, which the loss rule reads as loss of lock, and the sequencer
       parks a healthy loop.
     - blocks the loop
     - The Gray count is updated on the falling edge of clk_div, half a cycle away from the sampling edge,
       and the crossing delay is bounded in the flow's constraints.
     - the logic bench's skew group (clk_ref against clk_div at -1 to 1 ns with 100 ps of jitter, no loss of
       lock); the bound on the crossing delay in the flow's constraints is *pending* (the flow is not built).
   * - 13
     - With fractional mode on, spreading off and F = 512, the ratio 29.5 is accepted and the output should
       be 2.950 GHz, but band search still targets 3.000 GHz, so the loop must pull 50 to 78 MHz and ends in
       ``cal_fail`` although a lower band covers the frequency.
     - blocks the loop
     - The search target count is 8 times the configured mean ratio: 30 in integer mode, 29 + F/1024 in
       fractional mode, 29 + (F - 60)/1024 with spreading.
     - the logic bench's settings group, which locks F = 512 and F = 632 with spreading.
   * - 14
     - The pump rows can pass with the loop locked at mid-supply while band search leaves a real part locked
       0.37 V from the band centre, near the ends of the control range, where the cascodes lose headroom and
       the up and down currents differ.
     - misses a row
     - The pump bench finds the charge balance with tune held at 0.4 V, vdd/2 and vdd - 0.4 V and reports
       the worst phase error and spur. A corner run trims the pump from its own band search, and a mismatch
       sample runs the charge balance alone at code 14, the code the loop picks at tt.
     - ``static_phase_error``, ``static_phase_error_corners``, ``reference_spur`` (pump bench).

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it, and the plan was revised. These are the cases
that the revision was checked against.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A transistor run cut to ten cycles after a small step, or a fractional run moved to another triangle
       level, no longer measures what ``lock_corners`` and ``lock_typical`` define.
     - misses a row
     - The integer transistor run is 50 reference cycles after a 200 ps step at every corner, and the
       fractional run holds F = 1008 with t = 0 over 10 plus 64 cycles at tt. Both loop benches run in the
       sign-off.
     - ``lock_corners``, ``power`` (loop bench), ``lock_typical`` (fraction bench).
   * - 16
     - At a 20 ps step trap runs the tank about 1 % slow, so a behavioural oscillator fitted at another step
       hands the transistor run a large frequency error, and over a 64-cycle window 30 ppm is only 19 ps.
     - misses a row
     - The transistor runs use the oscillator bench's step and method (6.6 ps, trap), and the pre-runs
       move the filter state by the measured difference to the behavioural oscillator and match the state
       2 ns before the lined-up edge to the settling run's.
     - ``lock_typical``, ``lock_corners``; each pre-run's frequency difference and state are in the bench log.
   * - 17
     - The modulator restarts from reset in the transistor run, so a hand-off through N = 16, or from another
       point of the pattern than the settling run ended on, throws the loop out of lock.
     - blocks the loop
     - p and r hold integer levels until the modulator is through its flush. The bench counts the
       modulator's updates at the lined-up edge and takes the settling run's state and offset at the last
       edge at the same point of the pattern. The behavioural divider takes p a count ahead, as the
       transistor divider does, and the bench fails when the two count 29 at different points of the
       pattern. Any cycle that breaks the pattern of one 29 in 64 fails the bench, and so does an integer
       cycle that is not 30 or a first correction of the wrong sign.
     - ``lock_typical`` and the fraction bench's count check; ``lock_corners`` and the loop bench's count and
       sign checks.
   * - 18
     - With 460 ps of reset overlap the static phase error under mismatch reaches -79 ps at 3 sigma.
     - misses a row
     - Overlap bounded to 150 to 200 ps at tt and 300 ps at any corner (160, 210 and 116 ps at tt, ss and
       ff), bank units of four times the area with every device drawn with its own mismatch, error and spur
       found by charge balance.
     - ``static_phase_error_corners`` in the pump bench (schematic, run by hand): -6.8, -9.0 and -14.5 ps at
       tt, ss and ff. ``static_phase_error``: the first 17 of the 30 mismatch samples at tt, run by hand,
       gave a mean of -1.6 ps and +28.0 / -31.2 ps at 3 sigma; the whole 30 are run in the sign-off run.
   * - 19
     - A whole-pattern mean cancels every periodic error, so ``vco_error_ppm`` cannot tell a right residue
       DAC from a reversed, late or absent one, and the DAC's gain follows the detector's overlap.
     - degrades margin
     - The DAC timed by a divider window (``dwin``, four oscillator periods counted by the divider's own
       clock) and sourcing k/16 Icp Tvco with k = acc[9:6], rows on its charge at k = 1, 8 and 15 at every
       corner with the divider's own window, and the fraction run's slope of net pump charge against residue.
     - ``dac_gain_k1``, ``dac_gain_k8`` and ``dac_gain_k15`` (pumpdac bench, an mmd's own dwin timing the
       pump's DAC); ``divider.dwin_periods`` (``make divider-sweep``, outside the sign-off); ``fraction.dac_slope_on`` and
       ``dac_slope_off`` (fraction bench, settling runs) and ``dac_slope_transistor`` (its transistor run),
       printed and not bound. Run one corner at a time with ``signoff sim`` on the schematic: DAC gains of
       1.015 to 1.025 at tt, 0.984 to 1.002 at ss and 1.049 to 1.059 at ff; dwin 3.910, 3.908 and 3.917
       periods at tt, ss and ff; slopes of 0.069 with the DAC on and -0.546 with it off in the settling runs
       at tt. The transistor run's slope has not been run yet.

Review of the landed loop, logic and model
------------------------------------------

The loop, logic and model on main were read again as a designer reads them, with short runs of the oscillator
at the crossings and of the logic in Icarus. The CI time came first, then the band switches' voltages and the
output buffer, oscillator and bias at ss, 1.71 V and -40 °C (findings 20 to 23), and then the logic's
calibration and lock rules and the model against the blocks it stands for (findings 24 to 28).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - With a bank bit low its plates sat at vdd through 20 kohm and followed about 85 % of the tank's swing,
       so the band switch's gate-to-drain voltage peaked at 2.09 V at tt (band 6, tune 0.938 V), 2.18 V at
       ss_cold and 2.30 V at ff (band 0, tune 1.49 V), against the 1.95 V up to which the kit specifies its
       1.8 V devices. Every band but 15 stressed the oxide.
     - degrades the part
     - Off plates biased at 0.44 vdd from a divider of their own and pulled to vss when the bit is high, so
       the junctions stay reverse biased. The bank and fixed capacitor were resized for the new off
       capacitance (doc/notes/vco-band-switch-stress.md).
     - ``vco_stress`` (vco bench, every band at both ends of the control range), the project's own row at
       tt, ss and ff, and the vco bench at both crossings in ``make crossings`` (doc/crossings.rst)
   * - 21
     - At ss, 1.71 V and -40 °C the output buffer gave no edge at 3 GHz for any input from 0.4 to 1.2 V peak
       differential. The first self-biased inverter carried 5.3 uA at its trip point, swung 0.54 V for
       0.45 V in, and the chain after it lost the rest. The loop benches did not notice, because none looked
       at clk_out.
     - blocks the product
     - Both converter inverters are lvt devices with a 0.35 um PMOS, about ten times the current at the trip
       point when cold, and the driver PMOS went from 24 to 20 um to keep the duty cycle centred
       (doc/notes/outbuf-cold-corner.md). The integer loop bench counts clk_out's edges against the
       oscillator's in its transistor run.
     - ``outbuf_duty`` and ``outbuf_swing`` at ss_cold and ff_hot in CI (``signoff/crossings.toml``) and at
       tt, ss and ff; ``clk_out_follows`` (loop bench) at tt, ss and ff, and the loop bench at both crossings
       in ``make crossings``
   * - 22
     - The vco bench's divider circuit found no operating point at ss_cold, so coverage and
       ``divider_follows_vco`` were never measured at a legal corner, and the vco, divider and pumpdac
       benches reached theirs only through ngspice's transient fallback. Coverage was thin at the crossings:
       the high end 5 MHz above ``vco_high_end`` at ff_hot, the low end 14 MHz inside ``vco_low_end`` at
       ss_cold.
     - misses a row at a crossing
     - The vco and pumpdac decks hold the divider's state nodes at their start with ``.ic``, as the loop's
       transistor decks do (doc/notes/vco-deck-start.md, pump-dac-bench-start.md). Fixed capacitor and bank
       unit resized and the tail raised from 3.2 to 3.5 mA, so both ends keep at least 25 MHz at tt, ss, ff
       and both crossings with 48 MHz or more of overlap (doc/notes/vco-range-crossings.md).
     - vco bench at tt, ss and ff (the locked oscillator rows and ``vco_stress``) and at both crossings in
       ``make crossings`` (doc/crossings.rst)
   * - 23
     - At ss_cold vset settled 25 mV low at 0.67 vdd and its step onto C1 took 0.92 us, so
       ``filter_hold_settling`` read 1.021 us against 0.8 us. The buffer's PMOS diode loads dropped 1.24 V
       when cold and left its input pair 13 mV.
     - misses a row at a crossing
     - lvt PMOS mirrors, cascodes on every mirror and 12 pF on vset, so the hold settling is 0.53 us and vset
       4 mV low at ss_cold (doc/notes/bias-vset-cold.md).
     - ``filter_hold_settling`` and the bias rows at ss_cold and ff_hot in CI (``signoff/crossings.toml``)
       and at tt, ss and ff
   * - 24
     - ``pump_trim`` failed only on a gain that was not positive or overflowed, and clamped the code to 8 or
       31. With every band at 30 MHz/V calibration ended with trim 31 and 1.16 MHz, at 400 MHz/V with trim 8
       and 4.00 MHz, both in ``cal_done`` and lock with 0 bench failures, because the bench printed the
       bandwidth without checking it.
     - misses a row
     - The trim fails, with ``cal_fail`` and STATUS bit 7, when its best code puts the estimated bandwidth
       outside 1.6 to 2.8 MHz, which is 1.5 to 3.0 MHz less the gain count's 6 % at each end
       (doc/notes/logic-trim-range.md). The bench checks 1.5 to 3.0 MHz on every calibration that runs the
       trim.
     - logic bench groups ``trim_gain30`` and ``trim_gain400`` (every band at 30 or 400 MHz/V ends in
       ``cal_fail`` with STATUS bit 7 and no lock), the bandwidth check on every calibrating case, and the
       trim's own bench at both edges of the range
   * - 25
     - Lock after 128 cycles with ``wide`` low and no whole-cycle slip passed any error under about 780 ppm.
       A loop railed 400 ppm off read lock four times in 50 us and about 80 % of the time, ``cal_fail`` never
       rose, and the sequencer re-acquired without limit.
     - blocks the product
     - Lock needs 128 clean cycles with the tune window flags low, a flag held for 128 cycles bars lock
       until the next acquisition, and the fourth loss in a row ends in ``cal_fail`` (losses count as in a
       row unless lock held 16384 cycles between them; a re-band exit counts as a loss). With re-band off a
       window exit while locked keeps lock and shows in STATUS (doc/notes/logic-false-lock.md, doc/logic.rst).
     - logic bench drift group ``railed_loop_400ppm`` and its four start phases, with ``railed_loop`` at 1667
       ppm (never locks, ``cal_fail``, no retry); stops group ``repeated_loss`` and ``loss_after_held_lock``;
       a locked spreading loop checked over a whole triangle period for no flag at tt, ss and ff
   * - 26
     - The reset test's own failures (enable without a divider not ending in ``cal_fail``, a reset not
       clearing calibration) reached only its closing "passed, failed" line, which the sign-off does not
       read, so both logic rows passed with them.
     - hides a failure
     - tests/rtl/run_logic.sh adds the reset test's failed checks to ``failures``
       (doc/notes/logic-reset-failures.md).
     - ``logic_bench`` (logic bench). A copy with one reset check reversed printed ``failures = 1``, where the
       same change under the old script printed 0 (a run while mending, not a case in CI).
   * - 27
     - The model bench measured the pump at code 18 (bits 1 and 4) and scaled it by the code, while the loop
       runs at 14 to 16 on bits 1 to 4. With the planted bank fault the down current at code 14 is about 71 %
       of the up current, the model's stayed balanced, and no model row could move.
     - hides a failure
     - The model takes the up and down current of each trim bit (``pump_bits``) and sums the bits of its
       code. The model bench measures them on a DC deck of the bias cell and the pump and logs the sum against
       codes 14, 15, 16 and 18 whole, within 2.4 % at tt, ss and ff (doc/notes/model-pump-bits.md).
     - the model rows at tt, ss and ff. With the planted bank fault one model bench run at tt read 1.879 MHz
       against 2.162 MHz and a static offset of -65 ps against +0.35 ps. No model row fails with it, so the
       fault stays listed against ``static_phase_error_corners``.
   * - 28
     - vset (0.33 and 0.67 against the ladder's 1/3 and 2/3), the window levels and ``dwin`` were typed into
       the model bench, and the logic bench's corner parameters were copied from notes (wide window 1.05 ns
       against 1.307 ns measured at tt, DAC gain 1.024 against 1.062).
     - degrades agreement
     - The model bench measures vset and the levels where the window comparators switch on a DC deck of the
       bias and filter cells, and ``dwin`` on a deck of the divider at N = 30 and 3 GHz, writes them into the
       parameter file and prints them (doc/notes/model-static-levels.md). The logic bench's corner files are
       written by tests/rtl/logic_params.py from the ``model_params.txt`` of a named model bench run. The pump's
       fade near the rails stays a stated assumption in model/README.md, with the measured figures beside it.
     - model bench figures ``vset_*``, ``window_*`` and ``dwin_*`` at tt, ss and ff; the logic bench's corner
       files and their first lines
   * - 29
     - ``.ci/run`` took 76 minutes and 389 CPU-minutes on this machine and 119 minutes on a slower one of the
       same kind, within a minute of the 120 after which a run is not taken. The fraction bench started 34
       minutes in, after the block benches and the pump's 33 runs, each of which searched the band and trim
       before its charge balance.
     - blocks landing
     - Locked rows reordered so the transistor loop's benches start first, with no limit changed. Each bench
       measures what its rows need: the pump's mismatch samples run the charge balance alone at trim code
       14, the loop's pre-runs start the tank's slow nodes settled and the last one goes on into the closed
       loop, the fractional settling run ends once settled, the model bench's pump decks and integer run are
       shorter, the oscillator bench's divider runs count four periods, and the divider sweep and the model's
       DAC-off run left the sign-off for make targets.
     - CI time in each closing note. ``.ci/run`` on a fresh clone of d9db89c with an empty HOME: 35.0
       minutes and 175.6 CPU-minutes, the fraction bench 1800 s of it; of 35b2d41, with the crossings
       configuration and the mended blocks: 41.3 minutes and 222.0 CPU-minutes; of c9390ca, with the logic and
       model repairs: 30.7 minutes and 162.9 CPU-minutes (README, Results).

Review of the closed corners
----------------------------

With the corners closed, the loop's rows were read again where the logic holds lock rather than only where
calibration puts tune, the pump's mismatch margin was read from its 30 samples, and the loop bench was run at
the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The oscillator's gain falls to about half its 1/3 to 2/3 vdd secant between those points and the window
       comparators at 0.25 and 0.75 vdd, where lock is still held: 1.09 MHz at ss's high comparator and 0.92 MHz
       with 49 deg at ff's low one. The bandwidth and margin rows were taken only at the locked tune.
     - degrades margin
     - Window comparators moved in to 0.35 and 2/3 vdd. With re-band on (CTRL bit 6) a window exit in lock
       parks the loop and calibrates again; with it off lock is kept and STATUS bits 5 and 6 show the exit,
       as finding 25 left it. The model's band table holds points 25 mV either side of each comparator's
       measured level, so the model sees the gain there (doc/notes/loop-gain-window.md).
     - project rows ``loop_bandwidth_window_low`` and ``_high``, ``phase_margin_window_low`` and ``_high``
       (model bench, tt, ss and ff) and their crossing rows; ``vco.kvco_window_*`` (vco bench, every band)
   * - 31
     - The untrimmed static phase error over the 30 mismatch samples at tt read mean -2.2 ps and sigma
       11.1 ps, so its 3 sigma edge was -35.7 ps against ±40 ps. Most of it was the offset of the pump's
       off-branch buffer (5.6 mV at 1 sigma), whose PMOS loads and NMOS mirror each drew one mismatch value.
     - degrades margin
     - *Open.* Three recorded tries (doc/notes/pump-mismatch.md, tries 3 to 5; pump-buffer-offset.md) sized
       the buffer's loads and mirror as arrays with a draw per device, its pair 40/2 with Cc 5 pF, the
       detector's evaluate stacks 8 um, the up switches 65 um and dn's reset discharge 9 um. Try 5 gave mean
       +3.69 ps, sigma 4.46 ps, +17.07 / -9.68 ps at 3 sigma with the corner, spur and overlap rows kept, but
       with it the loop bench could not line up its transistor runs at tt and ff, so the detector and pump
       went back to their earlier sizes. The row stays ±40 ps and is met with the earlier margin.
     - ``static_phase_error`` (pump bench, 30 samples at tt, schematic); pending item
       ``review_pump_mismatch_margin``
   * - 32
     - At ss_cold the loop bench stopped after its transistor runs: the model's level deck swept tune only
       60 mV either side of each ladder tap, and the high comparator switched 69 mV under its tap. The
       crossings configuration held no model bench, so nothing in CI showed it.
     - blocks a bench at a crossing
     - The level deck sweeps tune from ground to vdd in 10 mV steps and finds each comparator wherever it
       switches. The model bench runs in ``signoff/crossings.toml`` at ss_cold and ff_hot (about 4 to 9 CPU
       minutes a crossing) with rows of the project's own on its bandwidth, margin, lock time, spectral
       reduction and the four window figures.
     - ``signoff run signoff/crossings.toml`` in every ``.ci/run``; ``make crossings`` for the loop bench
       (doc/crossings.rst)
   * - 33
     - At ff the band switches exceed 1.95 V as the top level wires the oscillator, inside the lock window
       too. The README quoted the vco bench alone.
     - degrades the part
     - *Open.* The README names the bench.
     - no row yet

Repairs that came with the revision
-----------------------------------

The revision also asked for repairs that are not failing cases of the plan. Each is listed with the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Repair
     - What was done
     - Covered by
   * - CI run time
     - Every bench runs its simulations one after another. The pump's static phase error and spur come from
       charge balance (about 2 to 3 CPU minutes a run, against 5.5 for the three settling loops before), and
       the oscillator bench measures only what its rows need.
     - CPU minutes in each bench's log; the sign-off run's wall time in README.md
   * - Block benches as plain decks
     - vco, divider, pump, pumpdac, bias, filter and outbuf are ngspice decks under ``benches/`` with short
       post scripts. The loop, fraction and model benches stay command benches, because they measure the
       blocks and run the model.
     - the same rows as before, and the project's own rows for the bias, filter, outbuf and residue DAC
   * - Real sources in the divider bench
     - The divider's ibias comes from the bias cell, loaded as in the loop.
     - ``divider_speed`` (divider bench); ``divider.dwin_periods`` (``make divider-sweep``)
   * - Second harmonic on tune
     - Measured with ``make tune-ripple``: the 2f0 ripple moves the gain by 1.2 to 1.5 % and its noise path
       sits 32 dB under the oscillator's own, while decoupling it costs 2 to 4 degrees of phase margin, so the
       tune node is left as it is (doc/notes/filter-tune-ripple.md).
     - ``make tune-ripple`` and ``make phase-noise`` (schematic, estimates)
   * - Divider edge at the detector
     - div leaves the divider through a kit buf_2, the cell that drives the reference in the benches and
       div in the settling run's behavioural divider. The detector's flops switch later after a slow edge
       than after a fast one, so with the divider's own 59 ps edge against the reference's 118 ps the
       transistor loop balanced about 20 ps later than the settling run and missed ``lock_corners`` at ss
       with 53.09 ps (doc/notes/loop-lock-corners-ss.md, attempts 1 to 3).
     - ``lock_corners`` and ``model_agreement`` (loop bench, schematic, run one corner at a time with
       ``signoff sim``): 23.48, 27.92 and 19.56 ps and 6.57, 8.15 and 4.54 % at tt, ss and ff.
