Logic
=====

The logic runs on two clocks, the 100 MHz reference (``clk_ref``) and the divider output (``clk_div``, up to
222 MHz during calibration). Everything that decides runs on the reference: the register block, the sequencer,
the band search, the pump trim and lock detection. Only the divider's edge counters and the modulator run on
``clk_div``. The counters are Gray-coded so that the reference domain can sample them at any time, which
means no handshake has to wait on a divider that may have stopped.

The top is ``pilotspread_logic`` (``rtl/pilotspread_logic.sv``), one module a file:

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``registers``
     - ref
     - register block, refusals of settings that no band can reach
   * - ``sequencer``
     - ref
     - bias wait, band search, trim, acquisition, lock, recalibration, failure
   * - ``band_search``
     - ref
     - four binary steps and one neighbour count at 0.50 vdd
   * - ``pump_trim``
     - ref
     - gain count at 0.33 and 0.67 vdd and the trim code
   * - ``count_window``
     - ref
     - counts both div edges over 128 or 384 reference cycles, averaged over half-window spans
   * - ``lock_detect``
     - ref
     - lock and loss of lock from ``wide``, the div-minus-ref count and the tune window
   * - ``div_counter``
     - div
     - Gray-coded running counts of rising and falling div edges
   * - ``gray_sample``, ``sync_bits``
     - ref
     - two-flop synchronisers, Gray to binary
   * - ``modulator``
     - div
     - triangle, accumulator, p and r (described below)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - clk_ref
     - 1
     - in
     - 100 MHz reference
   * - rst_n
     - 1
     - in
     - asynchronous reset, reference domain, active low
   * - clk_div
     - 1
     - in
     - divider output
   * - wide
     - 1
     - in
     - detector: up or dn outlasted its 1 ns window, one reference cycle
   * - tune_low, tune_high
     - 1
     - in
     - filter comparators, tune below 0.35 vdd or above 2/3 vdd, synchronised inside
   * - bus_write, bus_read, bus_addr, bus_wdata
     - 1, 1, 3, 16
     - in
     - register bus, synchronous to clk_ref
   * - bus_rdata
     - 16
     - out
     - read data, registered on the clock edge that sees bus_read
   * - en
     - 1
     - out
     - bias, oscillator, divider and buffers
   * - en_detect
     - 1
     - out
     - detector out of reset
   * - hold
     - 1
     - out
     - filter capacitors tied to vset
   * - vsel
     - 2
     - out
     - vset: 00 vdd/2, 01 vdd/3, 10 2/3 vdd (the bias ladder)
   * - band, trim
     - 4, 5
     - out
     - oscillator band and pump code
   * - p, r
     - 4, 4
     - out
     - modulus and residue codes from the modulator
   * - lock, cal_done, cal_fail
     - 1
     - out
     - status, also in STATUS

Every output to the analog cells comes straight from a flip-flop, so none of them glitches on a state change.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 0
     - CTRL
     - 0 enable, 1 fractional, 2 spread, 3 recalibrate, 4 band override, 5 trim override, 6 re-band on drift
     - 0
     - mode and start; bit 3 is a strobe and reads 0
   * - 1
     - FRAC
     - 9:0
     - 1008
     - F
   * - 2
     - MOD
     - 7:0
     - 104
     - M
   * - 3
     - BAND
     - 3:0
     - 8
     - override on write, the band in use on read
   * - 4
     - TRIM
     - 4:0
     - 18
     - override on write, the code in use on read
   * - 5
     - STATUS
     - 0 lock, 1 cal_done, 2 cal_fail, 3 lost since read, 4 bad setting, 5 tune low, 6 tune high, 7 trim out
       of range
     - 0
     - read only; bits 3 and 4 clear when STATUS is read, bit 7 is set with cal_fail when the trim failed on
       its range and clears with it
   * - 6
     - GAIN
     - 15:0
     - 0
     - last gain count difference, high minus low, in 1/96 of a count

A write is refused whole, and bad setting is set, when it would leave the ratio range 29.5 to 30.3 that the
bands guarantee, set M to zero, or set a trim override below 8. The ratio check is made on the combination
that would result. F below 512 is refused in fractional mode and F below 632 with spreading, and a CTRL write
that turns fractional mode or spreading on is refused when the FRAC already held is too small for it. In
integer mode F is not used and any value is taken. Writes to STATUS and GAIN are ignored.

Settings are taken into the loop at the next calibration, never while the modulator runs. A running loop keeps
its mode, F and M until CTRL bit 3 is written, enable is cleared and set, or the sequencer searches again by
itself.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - en
     - hold
     - en_detect
     - vsel
     - Leaves when
   * - off
     - 0
     - 1
     - 0
     - 00
     - enable is set
   * - park
     - 1
     - 1
     - 0
     - 00
     - 100 cycles after off (bias and oscillator start), 30 after anything else
   * - search
     - 1
     - 1
     - 0
     - 00
     - the band search ends, or fails
   * - trim
     - 1
     - 1
     - 0
     - 01, then 10
     - the trim ends, or fails
   * - start
     - 1
     - 1
     - 0
     - 00
     - 8 cycles, while the modulator leaves N = 16
   * - acquire
     - 1
     - 0
     - 1
     - 00
     - lock, or 1000 cycles (10 us) without it, which is a failure
   * - locked
     - 1
     - 0
     - 1
     - 00
     - loss of lock, or a tune-window exit with CTRL bit 6 set; both go to park, the fourth in a row to failed
   * - failed
     - 1
     - 1
     - 0
     - 00
     - recalibrate, or enable cleared

The modulator runs (``run`` high) only in start, acquire and locked, so p is 0000 (N = 16) in every other
state. Its synchronisers take three falling edges of div before p leaves 0000, so the detector is enabled 8
reference cycles after the modulator and never sees the divider at N = 16.

At the end of park the sequencer copies mode, F and M from the registers for the modulator and the band
search. The modulator has then been stopped for at least 30 reference cycles, so its configuration never
changes while it runs. A band override skips the search and a trim override the trim, and with both the
sequencer goes straight from park to start.
cal_done is high in start, acquire and locked, that is once the band and the trim are found. cal_fail is high in
failed, with the loop parked, and only a recalibration or a new enable leaves it, so a failure never turns
into a hang or an endless retry. Loss of lock sets lost since read and starts a new search from park.

The sequencer retries by itself only a few times. Every return from locked to park that the registers did
not ask for, a loss of lock or a window exit with re-band on, counts as a loss. The fourth loss in a row goes
to failed instead of park. Losses are in a row when lock was never held for 16384 reference cycles (164 us,
about eight lock times) between them, so a loop that locks and loses lock again within a few tens of
microseconds gives up after three new searches, about 80 us. A lock held that long starts the count again,
so a loop that is disturbed now and then keeps recovering. Enable and a recalibration clear the count as
well. For example, a loop that loses lock 2 us after every lock ends in cal_fail at its fourth loss, while
one that holds lock for 170 us between losses re-locks every time.

The lock time budget from enable is 1 us of bias wait, 7.9 us of band search (5 x (30 + 128) cycles), 9.3 us of
gain count (2 x (80 + 384) cycles) and the acquisition with its 128 clean cycles. The logic bench measured
19.5 to 20.5 us from the write of CTRL to lock at tt.

Band search
-----------

The filter is held at 0.50 vdd and the divider counts at N = 16. Band 0 is the fastest, so a higher code is
slower. The search tries band 1000 first and for each bit from the top keeps it while the count over 128
reference cycles is still above the target, 30 cycles after each band change. A count is the mean of the
both-edge counts over the 64 spans of 64 cycles that start in the first half of the window, in the same way as
the trim's count below. It has the scale of a falling-edge count over the whole window, 16 oscillator periods
in 1.28 us, and is held in 1/64 of an edge. The last band counted then has its neighbour on the target's side
counted as well (one band up if the count was high, one down otherwise), and the nearer of the two is kept,
the step's band on a tie. When the last band counted is 15 and still fast, it has no slower neighbour and is
kept.

A plain count of the window would be off by up to one edge, so the two counts of the last comparison could
together be off by two, 25 MHz, and keep a band that far from the nearer one. The averaged count is off by
at most a quarter of an edge near the target (see the pump trim below), so the band kept is the nearest
band at 0.50 vdd or one within about 6 MHz of being as near (a quarter of an edge on each count).

The target count is 8 times the configured mean ratio, because 128 reference cycles count the oscillator over
16: 240 in integer mode, 8 (29 + F/1024) in fractional mode and 8 (29 + (F - 60)/1024) with spreading, where
F - 60 is the mean of F - 8t over the triangle. It is held with 7 fraction bits, as 30720, 29696 + F and
29696 + F - 60 in 1/128 of a count. For the shipped setting the target is 239.41 counts (2992.6 MHz). A fixed
3.000 GHz target would send an accepted F = 512 to cal_fail. A final count more than 4 from the target ends in
cal_fail, and so does a count window with no divider edge.

Pump trim
---------

The filter is held at the bias ladder's vset of vdd/3 and then at 2/3 vdd. After 80 cycles of settling each
time, both edges of div are counted at N = 16 over 384 reference cycles. One count is 8 oscillator periods in
3.84 us over a step of vdd/3 (0.6 V at 1.8 V), about 3.47 MHz/V, so at 60 MHz/V the two counts differ by only
17.3. A plain count of edges
in a fixed span is off by up to one edge depending on where the window falls against div, and the difference
of two such counts by up to two, 11 % at 60 MHz/V.

The trim therefore averages within the window. The sampled both-edge count enters a sum at every cycle, with
a minus sign in the first half of the window and a plus sign in the second, so the sum holds the counts over
the 192 spans of 192 cycles that start at each cycle of the first half. The spans start at 192 different
phases of div and their errors average out. The difference of the two sums is 96 times the gain count, and
GAIN holds it. For example, at tt in band 6 the model, between its two measured vset levels, gives 35.120
counts and the logic bench read a GAIN of 3373, that is 35.135.

The trim picks the code c from 8 to 31 that minimises

    | c x GAIN - 96 x 493.516 |

which is the code whose current (33 uA a unit) times the counted gain gives 2.1 MHz through R1 = 7 kohm at
N = 30. The search runs over the codes one a cycle and keeps the lower code on a tie. It is the rule of
``trim_code`` in the pump bench and the loop bench, applied to the gain as counted at a nominal 1.8 V. The
pump's unit current follows vdd through its vdd/R reference, so the product of current and counted gain does
not depend on the supply. A difference of zero or less, or a window without a divider edge, ends in cal_fail.

The codes reach only a factor of four, so a gain far from the design value leaves even the best code far from
2.1 MHz. The trim then fails. The bandwidth (the open-loop unity-gain frequency) that the logic estimates for
its best code, 2.1 MHz x c x GAIN / (96 x 493.516), must lie between 1.6 and 2.8 MHz, or the trim ends in
cal_fail with STATUS bit 7 set. The count is within about 6 % of the secant gain, so an estimate inside 1.6 to
2.8 MHz keeps the loop inside 1.5 to 3.0 MHz. Between codes the estimate moves by at most 1/16, so it falls
outside only when the best code is 8 or 31. The trim therefore fails below about 42 MHz/V of counted gain (a
count of 12.1) and above about 286 MHz/V (a count of 82.3). For example, every band at 30 MHz/V gives a gain
count of 8.6, code 31 and an estimate of 1.13 MHz, and every band at 400 MHz/V a count of 114.7, code 8 and
3.91 MHz. The check does not cover the difference between the secant and the local gain at the locked tune.
The logic bench and the model bench's bandwidth row judge the loop at the local gain.

The averaging needs the spans to start at different phases. Where a counted frequency puts a whole number of
div edges in a reference period (3.2 GHz) every span has the same phase, and that count keeps an error of up
to one edge, 5.7 % of the difference at 60 MHz/V. Near the target the worst is 3.000 GHz, where the spans
take four phases and leave a quarter of an edge.

Counting across the clocks
--------------------------

``div_counter`` keeps two 12-bit counts, of rising and of falling div edges, each registered in Gray code.
Its reset is asserted with ``rst_n`` and released through two flops on the falling edge of ``clk_div``, so a
stopped divider leaves both counts at zero and never holds a stale count across a reset. ``gray_sample``
takes each count through two flops on ``clk_ref`` and decodes it. Since one bit changes per edge, a sample
taken during a change reads either the old or the new value.

``count_window`` serves both the search and the trim. After its start it waits for the sampled count to move,
which shows a divider edge, and then opens the window on that reference edge. It gives the sum of the
both-edge counts over the half-window spans, 64 spans of 64 cycles for the search and 192 of 192 for the trim.
If nothing moves within two windows (256 or 768 cycles) it reports a missing count, read as zero, and the
search or the trim fails.

Lock detection
--------------

Lock is declared after 128 reference cycles in a row with ``wide`` low, the div-minus-ref count unchanged and
tune inside the comparators' window (``tune_low`` and ``tune_high`` low, after their synchroniser). The count
is the sampled falling-edge count of div less a reference-cycle count, so in lock it is constant. Once
locked, a fourth ``wide`` cycle within 128, or any change of the count, drops lock and reports loss to the
sequencer. Each ``wide`` cycle is remembered by its age, and the fourth counts when the third before it is
at most 127 cycles old.

``wide`` and the count alone cannot see a small frequency error. A loop railed 400 ppm off slips one cycle
every 2500 reference cycles, so most runs of 128 cycles see no slip, and with the wide window of 1.31 ns and a
reset overlap of 167 ps at tt the phase error must pass about 1.1 ns before ``wide`` rises. Such a loop has
tune at a rail, outside the window, most of the time. As its phase wraps, though, tune sweeps across the
window. With the window gating the clean cycles alone, a 400 ppm loop in the logic bench read lock once in
such a sweep, after 811 cycles in a row with a flag up. A flag held for 128 cycles in a row therefore bars
lock until the next acquisition. The kick that closing the loop gives tune is no such flag. With C2 = 1.5 pF a
phase error of a few nanoseconds moves cp by about a volt for a few cycles, and in the calibrations of the
logic bench's corner, settings and drift groups the flags were up for at most 41 cycles in a row before lock
(a run with a counter added to the bench). A railed loop never locks and meets the 10 us acquire timeout,
which ends in cal_fail. A locked loop keeps tune well inside the window: spreading moves it by about 0.1 V
peak to peak (0.85 to 0.96 V at tt in the logic bench) against a window of 0.45 to 1.35 V.

A loop that is off by a few hundred ppm can still read lock in its first 128 cycles, before its tune reaches a
rail, if its phase happens to start within a nanosecond or so. It then loses lock within a few hundred cycles,
and the limit of four losses in a row ends it in cal_fail. The logic bench's railed cases at 400 ppm from
four start phases did not lock at all.

Once locked, a window exit alone does not drop lock. The loop still holds its phase, and lock says so. With
re-band on (CTRL bit 6) the sequencer leaves locked on the exit and searches again. With re-band off the loop
stays locked, STATUS bits 5 and 6 show the exit, and the software decides when to recalibrate. This is what
the bit is for, because a new search interrupts the clock. If the oscillator drifts beyond the band's reach
the loop slips, loses lock on the count, and does not lock again while tune sits outside the window.

The falling edge lies away from the reference edge in lock, where the divider's rising edge lines up with it
(2.7 ns after it at N = 30 in the model, where div is high for 8 oscillator periods), so the reference domain
never samples the Gray count while it changes. The flow, which is not built yet, must bound the delay of the
Gray bits across the crossing well below half a divider cycle. The logic bench sweeps the skew between the two
clocks by 1 ns either way with 100 ps of jitter and must see no loss of lock.

Modulator
---------

``rtl/modulator.sv`` holds the triangle generator and the 10-bit first-order accumulator on ``clk_div``. The
triangle counts t from 0 to 15 and back, one step every M divider cycles, 32 steps a period, so the end levels
dwell for two steps. The accumulator adds F - 8t each cycle, and its carry selects N = 30 over 29. The modulus
code p and the residue code r (the top four accumulator bits) are launched on the falling edge of ``clk_div``,
half a divider cycle before the divider loads them. Each divider edge comes acc/1024 of an oscillator period
early, and the pump's residue DAC sources r/16 of Icp for one oscillator period in the divider's window after
that edge, so r is the accumulator's top four bits before the update, one divider cycle behind p.

.. list-table::
   :header-rows: 1

   * - Mode
     - N
     - p[3:0]
     - r[3:0]
   * - calibration
     - 16
     - 0000
     - 0
   * - integer
     - 30
     - 1110
     - 0
   * - fractional
     - 29 + carry
     - 1101 or 1110
     - 15 - accumulator[9:6], for the pump's sinking DAC

Verification
------------

``make rtl-test`` lints every module with ``verilator --lint-only -Wall``, reads the whole logic into Yosys
(``read_slang``, ``synth -top pilotspread_logic``, ``check -assert``) and runs the modulator's testbenches.
``tests/rtl/run_logic.sh`` is the sign-off's command bench for the logic (``make logic-bench``, and
``make logic-bench-check``, which also fails on any failed check that is not a listed miss). It builds the
reset test, the trim's own bench and the logic bench in Icarus, runs them one after another and prints
``unknown_outputs`` and ``failures``, which the sign-off reads as ``logic.unknown_outputs`` and
``logic.failures``. ``failures`` is the sum of the failed checks of the reset test, the trim's bench and every
group of the logic bench. The script exits non-zero when a simulation does not build, a parameter file is
missing or a simulation does not reach its summary line. Listed misses are in ``tests/rtl/logic_misses.txt``.

The reset test (``tests/rtl/logic_reset_tb.sv``) checks every output bit every half reference period in
reset with both clocks stopped and every input unknown, in reset with the clocks running, after release with
the divider stopped, through a calibration without a divider (which must end in cal_fail), through a reset
in the middle of a calibration, and through a second release with the divider stopped.

The trim's bench (``tests/rtl/pump_trim_tb.sv``) feeds ``pump_trim`` its two window sums directly. It checks
the code, GAIN and the failure at the tt gain, at half and four times it, on both sides of the 1.6 MHz edge at
code 31 (GAIN 1187 and 1188) and of the 2.8 MHz edge at code 8 (8054 and 8055), for a negative gain, and that
a new start clears the failure.

The logic bench (``tests/rtl/logic_tb.sv``) closes the logic's loops around the model of the analog cells
(``model/pll_analog.sv`` and its blocks). Its corner files ``tests/rtl/params/logic_tt.params``, ``logic_ss.params`` and
``logic_ff.params`` are generated by ``tests/rtl/logic_params.py`` from the ``model_params.txt`` that the
model bench of a sign-off run wrote at each corner, unchanged, with a first line naming the run and the
corner. The bands there are the vco bench's measured bands (0, 15 and those nearest the two targets) with the
others interpolated in 1/f². The same script writes the variants in ``tests/cases/`` from the tt file: every
band 260 MHz lower (unreachable), and every band scaled about its 0.50 vdd point to a secant gain of 60, 30
or 400 MHz/V. To remake them from a run::

    python3 tests/rtl/logic_params.py RUN/build/signoff/pilotspread/spec/model "sign-off run of 35b2d41"

Between the model and the logic the bench puts the detector's clock-to-output on ``wide`` (200 ps) and, in
the skew cases, a delay on either clock and jitter on div. A calibration passes when lock comes within 30 us,
STATUS shows neither a window flag nor bit 7, the band is the one nearest the target at 0.50 vdd or within
one count of it, the trim is the rule's code for the counted gain, the gain count is within two of the
model's count, the oscillator runs within 0.005 of the configured ratio (the triangle's range with
spreading) over the 1024 reference cycles after lock, and the bandwidth is 1.5 to 3.0 MHz with a phase
margin of at least 55 deg at both ends of the tune seen in lock over those cycles. The bandwidth and margin
come from the loop's linear equations as in the model bench: the mean of the model's up and down currents at
the trim code, the filter's R1, C1, C2 and R3, the band's tune port as C3, the configured mean ratio as N,
half a reference period of sampling delay, and the local gain of the band at that tune, which is the slope
of the table piece that holds it. The model's table holds points 25 mV either side of each comparator's
level, so near a comparator that slope is the gain there and not the secant's. A calibration with the trim
overridden prints its bandwidth and margin with "not checked". Lock must then hold with neither window flag
up, over 1024 cycles in integer and fractional mode and over a whole triangle period (3400 cycles) with
spreading.

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - Cases
   * - trim_unit
     - none
     - ``pump_trim`` alone, at the edges of its range
   * - corner
     - tt, ss, ff
     - calibration and lock in integer mode, with spreading (F = 1008) and fractional (F = 1008)
   * - settings
     - tt
     - reset values, every refused setting with its neighbour that is accepted while the loop stays locked,
       the lowest accepted F in both fractional modes (512, and 632 with spreading), the target swept across
       one band step (F = 768 to 1008 in steps of 30), band and trim overrides
   * - stops
     - tt
     - div stopped in the band search, in a gain window, in lock, and across a reset; lock interrupted by 20
       cycles of stopped div 200 cycles after each lock, which must re-lock after three losses and end in
       cal_fail at the fourth (``repeated_loss``), and three losses, a lock held for 16500 cycles and three
       more losses, which must still re-lock (``loss_after_held_lock``)
   * - skew
     - tt
     - clk_ref against clk_div at -1, -0.5, 0, 0.5 and 1 ns with 100 ps of jitter, one triangle period each,
       no loss of lock
   * - drift
     - tt
     - tuning curves shifted up by 80 MHz in 8 us with re-band on; band 7 held 1667 ppm (``railed_loop``) and
       400 ppm (``railed_loop_400ppm``, and from reset with the oscillator started at four phases 2.5 ns apart,
       ``railed_loop_400ppm_phase0`` to ``phase3``) below 3.000 GHz at any tune with band and trim
       overridden, which must never lock and must end in cal_fail with no retry; a loop that slips 0.5 cycles
       a window at the bottom of the spread, which must lose lock
   * - unreachable
     - tt, every band 260 MHz lower
     - a target no band reaches, in integer mode and with spreading, ending in cal_fail
   * - phase
     - tt, 60 MHz/V in every band
     - gain count at eight start phases of the oscillator, against the 6 % of the bandwidth budget
   * - trim_gain30, trim_gain400
     - tt, 30 and 400 MHz/V in every band
     - calibration in integer mode, which must end in cal_fail with STATUS bit 7, no lock and no retry, with
       the best code's estimate outside 1.6 to 2.8 MHz; a recalibration clears bit 7 until the trim fails
       again (``trim_out_of_range``)

Results
-------

Figures from a run of the logic bench on this branch (``signoff sim signoff/pilotspread.toml logic -j 1``,
commit e84a387: Icarus, the RTL, the benches and the model (``model/pll_analog.sv`` and its blocks), with the
corner files generated from the model bench of commit 616e66e, whose tables hold eight tune points at tt
and ss and nine at ff). They come
from the model, not from transistors. The run took 548 s and 9.0 CPU minutes on one core and gave
``unknown_outputs = 0`` and ``failures = 1``, 604 checks in all. The one failure is the ``overrides`` case, a
listed miss (note "Logic bench: the override case's band outside the new window").

.. list-table::
   :header-rows: 1

   * - Group
     - Result
   * - reset test
     - 11 checks passed, no unknown output bit
   * - trim_unit
     - codes and failures as expected on both sides of both edges
   * - corner, tt
     - integer, spreading and fractional F = 1008 lock 19.5 to 20.5 us after the CTRL write, band 5, 6 and 5
       (10.3, -9.6 and 11.9 MHz from the three targets), gain count 34.844 to 35.688 against the model's 34.854
       and 35.664, trim 14, 2.16 MHz and 61.6 deg at 124.5 MHz/V, tune 0.929 to 1.036 V over a triangle period
       with spreading
   * - corner, ss
     - the three modes lock in 19.7 to 20.3 us, band 1, gain counts within 0.01 of the model, trim 16, 2.30 MHz
       and 61.7 deg, tune 0.740 to 0.845 V over a triangle period with spreading
   * - corner, ff
     - the three modes lock in 19.6 to 20.7 us, band 11, trim 14, 2.25 MHz and 59.3 deg in integer and
       fractional mode; with spreading 1.99 MHz and 59.0 deg, set by the local gain of 109.0 MHz/V on the
       table piece from 0.690 to 0.945 V (125.0 MHz/V above it), tune 0.838 to 0.962 V over a triangle period
   * - settings
     - every refusal and its accepted neighbour as expected with the loop held in lock, F = 512 and F = 632
       lock at ratios 29.500 and 29.571, the sweep from F = 768 to 1008 locks in band 6 or 5 within 12.5 MHz
       of the target; ``overrides`` fails (listed miss): band 7 with trim 9 never locks, because it makes 3.000
       GHz only above the high comparator
   * - stops
     - cal_fail 3.17 us after div stopped in the band search and 2.68 us after it stopped in a gain window,
       lock dropped within 10 cycles of a stop in lock, cal_fail and p = 0000 after a reset without div, lock
       again after every restart; cal_fail at the fourth loss in a row, and lock again after three losses
       that followed a lock held for 16500 cycles
   * - skew
     - lock held with tune inside the window over a whole triangle period at -1, -0.5, 0, 0.5 and 1 ns with
       100 ps of jitter
   * - drift
     - 80 MHz of shift re-banded from 5 to 8 and locked inside the window at 0.812 V; the loops railed
       1667 ppm and 400 ppm low (tune 0.01 to 1.80 V in acquisition, up or down by the start phase) never
       locked and ended in cal_fail, also from four start phases; the slipping loop lost lock
   * - unreachable
     - cal_fail in integer mode (band 0, final count 231.81 against 240) and with spreading, loop parked, no
       retry
   * - phase
     - gain counts 17.188 to 17.292 against 17.238 at all eight start phases, worst 0.3 %, trim 29, 2.14 MHz
   * - trim_gain30, trim_gain400
     - cal_fail with STATUS bit 7 and no lock; gain counts 8.531 and 114.917, codes 31 and 8, estimates 1.13
       and 3.91 MHz (1.21 and 3.76 MHz on the model at 0.50 vdd)

Over the 38 calibrations of the run the gain count was within 0.06 of the model's, and every checked
bandwidth was 1.99 to 2.30 MHz with a margin of 59.0 to 61.7 deg.
