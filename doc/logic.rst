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
     - counts divider edges over 128 or 384 reference cycles
   * - ``lock_detect``
     - ref
     - lock and loss of lock from ``wide`` and the div-minus-ref count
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
     - filter comparators, tune below 0.25 vdd or above 0.75 vdd, synchronised inside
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
     - vset: 00 0.50 vdd, 01 0.33 vdd, 10 0.67 vdd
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
     - 0 lock, 1 cal_done, 2 cal_fail, 3 lost since read, 4 bad setting, 5 tune low, 6 tune high
     - 0
     - read only; bits 3 and 4 clear when STATUS is read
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
     - loss of lock, or a tune-window exit with CTRL bit 6 set; both go to park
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

The lock time budget from enable is 1 us of bias wait, 7.9 us of band search (5 x (30 + 128) cycles), 9.3 us of
gain count (2 x (80 + 384) cycles) and the acquisition with its 128 clean cycles. The logic bench measured
19.4 to 20.5 us from the write of CTRL to lock at tt.

Band search
-----------

The filter is held at 0.50 vdd and the divider counts at N = 16. Band 0 is the fastest, so a higher code is
slower. The search tries band 1000 first and for each bit from the top keeps it while the count over 128
reference cycles is still above the target, 30 cycles after each band change. The last band counted then
has its neighbour on the target's side counted as well (one band up if the count was high, one down
otherwise), and the nearer of the two is kept, the step's band on a tie. When the last band counted is 15 and
still fast, it has no slower neighbour and is kept.

The target count is 8 times the configured mean ratio, because 128 reference cycles count the oscillator over
16: 240 in integer mode, 8 (29 + F/1024) in fractional mode and 8 (29 + (F - 60)/1024) with spreading, where
F - 60 is the mean of F - 8t over the triangle. It is held with 7 fraction bits, as 30720, 29696 + F and
29696 + F - 60 in 1/128 of a count. For the shipped setting the target is 239.41 counts (2992.6 MHz). A fixed
3.000 GHz target would send an accepted F = 512 to cal_fail. A final count more than 4 from the target ends in
cal_fail, and so does a count window with no divider edge.

Pump trim
---------

The filter is held at 0.33 vdd and then at 0.67 vdd. After 80 cycles of settling each time, both edges of
div are counted at N = 16 over 384 reference cycles. One count is 8 oscillator periods in 3.84 us over a step
of 0.34 x 1.8 V, about 3.40 MHz/V, so at 60 MHz/V the two counts differ by only 17.6. A plain count of edges
in a fixed span is off by up to one edge depending on where the window falls against div, and the difference
of two such counts by up to two, 11 % at 60 MHz/V.

The trim therefore averages within the window. The sampled both-edge count enters a sum at every cycle, with
a minus sign in the first half of the window and a plus sign in the second, so the sum holds the counts over
the 192 spans of 192 cycles that start at each cycle of the first half. The spans start at 192 different
phases of div and their errors average out. The difference of the two sums is 96 times the gain count, and
GAIN holds it. For example, at tt in band 6 the model's secant gives 37.13 counts and the logic bench read a
GAIN of 3554, that is 37.02.

The trim picks the code c from 8 to 31 that minimises

    | c x GAIN - 96 x 503.386 |

which is the code whose current (33 uA a unit) times the counted gain gives 2.1 MHz through R1 = 7 kohm at
N = 30. The search runs over the codes one a cycle and keeps the lower code on a tie. It is the rule of
``trim_code`` in the pump bench and the loop bench, applied to the gain as counted at a nominal 1.8 V. The
pump's unit current follows vdd through its vdd/R reference, so the product of current and counted gain does
not depend on the supply. A difference of zero or less, or a window without a divider edge, ends in cal_fail.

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
which shows a divider edge, and then opens the window on that reference edge. It gives the plain count of
the window for the search and the sum over half-window spans for the trim. If nothing moves within two
windows (256 or 768 cycles) it reports a missing count, read as zero, and the search or the trim fails.

Lock detection
--------------

Lock is declared after 128 reference cycles in a row with ``wide`` low and the div-minus-ref count unchanged.
The count is the sampled falling-edge count of div less a reference-cycle count, so in lock it is constant.
Once locked, a fourth ``wide`` cycle within 128, or any change of the count, drops lock and reports loss to
the sequencer. Each ``wide`` cycle is remembered by its age, and the fourth counts when the third before it is
at most 127 cycles old.

The falling edge lies away from the reference edge in lock, where the divider's rising edge lines up with it
(2.7 ns after it at N = 30 in the model, where div is high for 8 oscillator periods), so the reference domain
never samples the Gray count while it changes. The flow, which is not built yet, must bound the delay of the
Gray bits across the crossing well below half a divider cycle. The logic bench sweeps the skew between the two clocks by 1 ns either way with 100 ps of jitter and must see no
loss of lock.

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
(``read_slang``, ``synth -top pilotspread_logic``, ``check -assert``) and runs the modulator's testbenches and
``tests/rtl/run_logic.sh``. That script is also the sign-off's command bench (``make logic-bench``). It builds
the reset test and the logic bench in Icarus, runs them one group after another and prints
``unknown_outputs`` and ``failures``, which the sign-off reads as ``logic.unknown_outputs`` and
``logic.failures``. It exits non-zero when a simulation does not build or does
not reach its summary line.

The reset test (``tests/rtl/logic_reset_tb.sv``) checks every output bit every half reference period in
reset with both clocks stopped and every input unknown, in reset with the clocks running, after release with
the divider stopped, through a calibration without a divider (which must end in cal_fail), through a reset
in the middle of a calibration, and through a second release with the divider stopped.

The logic bench (``tests/rtl/logic_tb.sv``) closes the logic's loops around the model of the analog cells
(``model/pll_analog.sv``), whose parameter files ``tests/rtl/logic_params.py`` writes into ``tests/cases/``.
The bands there are a straight band plan between the band ends of the last sign-off run's vco bench at each
corner (2.749 to 3.204 GHz at tt, 2.620 to 3.055 at ss, 2.896 to 3.357 at ff), with the secant gain running
from band 0 to band 15 over the range the vco bench gave. Between the model and the logic the bench puts the
detector's clock-to-output on ``wide`` (200 ps) and, in the skew cases, a delay on either clock and jitter on
div. A calibration passes when lock comes within 30 us, the band is the one nearest the target at 0.50 vdd or
within one count of it, the trim is the rule's code for the counted gain, the gain count is within two of the
model's secant, and the oscillator runs within 0.005 of the configured ratio (the triangle's range with
spreading) over the 1024 reference cycles after lock.

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - Cases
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
     - div stopped in the band search, in a gain window, in lock, and across a reset
   * - skew
     - tt
     - clk_ref against clk_div at -1, -0.5, 0, 0.5 and 1 ns with 100 ps of jitter, one triangle period each,
       no loss of lock
   * - drift
     - tt
     - tuning curves shifted up by 80 MHz in 8 us with re-band on; a loop railed 1667 ppm below its target,
       which must never lock; a loop that slips 0.5 cycles a window at the bottom of the spread, which must
       lose lock
   * - unreachable
     - tt shifted down by 260 MHz
     - a target no band reaches, in integer mode and with spreading, ending in cal_fail
   * - phase
     - tt at 60 MHz/V in every band
     - gain count at eight start phases of the oscillator, against the 6 % of the bandwidth budget

Results
-------

Figures from the logic bench of the sign-off run recorded in README.md (Icarus, the RTL, the bench and the
model ``model/pll_analog.sv`` as committed, parameter files from ``tests/rtl/logic_params.py`` with the
sourcing residue DAC and the 160 ps reset overlap). They come from the model, not from transistors. The bench
took 7.5 CPU minutes and gave ``logic.unknown_outputs = 0`` and ``logic.failures = 0``, 331 checks in all.
The rows below were written from an earlier run of ``make logic-bench`` with the sinking DAC's parameters;
the sign-off run's log gives the same bands and trim codes at tt, ss and ff and lock 19.5 to 20.3 us after
the CTRL write.

.. list-table::
   :header-rows: 1

   * - Group
     - Result
   * - reset test
     - 11 checks passed, no unknown output bit
   * - corner, tt
     - integer, spreading and fractional F = 1008 lock 19.9 to 20.6 us after the CTRL write, band 6 (0.9, 8.3
       and 2.4 MHz from the three targets), gain count 37.06 to 37.21 against the model's 37.13, trim 14,
       2.21 MHz on the model's secant
   * - corner, ss
     - the three modes lock in 19.6 to 20.3 us, band 0 or 1, gain counts within 0.04 of the model, trim 15 or
       16, 2.11 to 2.20 MHz
   * - corner, ff
     - the three modes lock in 20.0 to 20.5 us, band 13, trim 14, 2.13 MHz
   * - settings
     - every refusal and its accepted neighbour as expected with the loop held in lock, F = 512 and F = 632
       lock at ratios 29.500 and 29.564, the sweep from F = 768 to 1008 locks in bands 7 and 6 within 11.2 MHz
       of the target, overrides taken
   * - stops
     - cal_fail 3.2 us after div stopped in the band search and 2.7 us after it stopped in a gain window, lock
       dropped within 10 cycles of a stop in lock, cal_fail and p = 0000 after a reset without div, and lock
       again after every restart
   * - skew
     - lock held over a whole triangle period at -1, -0.5, 0, 0.5 and 1 ns with 100 ps of jitter
   * - drift
     - 80 MHz of shift re-banded from 6 to 9 and locked inside the window, the railed loop never locked and
       ended in cal_fail, the slipping loop lost lock by its fourth wide cycle
   * - unreachable
     - cal_fail in integer mode (band 0, final count 230 against 240) and with spreading, loop parked, no
       retry
   * - phase
     - gain counts 17.57 to 17.62 against 17.63 at all eight start phases, worst -0.3 %, trim 29, 2.18 MHz

Over the 36 calibrations of the run the gain count was within 0.21 of the model's secant.
