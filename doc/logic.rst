Logic
=====

The logic runs on two clocks, the 100 MHz reference (``clk_ref``) and the divider output (``clk_div``, up to
222 MHz during calibration). Only the modulator is built so far. The other modules are described here with
the rules their design must keep, and stand in ``signoff/pending`` until they are built.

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
     - accumulator[9:6]

Rules for the modules still to be built
---------------------------------------

Band search
   The target count is 8 times the configured mean ratio, because a window of 128 reference cycles counts the
   oscillator over 16. That is 240 in integer mode, 8 (29 + F/1024) in fractional mode and
   8 (29 + (F - 60)/1024) with spreading, where F - 60 is the mean of F - 8t over the triangle. A fixed
   3.000 GHz target would send an accepted F = 512 to ``cal_fail``. Its bench runs the lowest accepted F in
   both fractional modes (512, and 632 with spreading).

Lock detection
   The running div-minus-ref count is Gray-coded and updated on the falling edge of ``clk_div``, which lies
   half a cycle from the reference edge in lock, so the reference domain never samples it while it changes.
   The crossing delay is bounded in the flow's constraints, and the bench sweeps the skew between the two
   clocks by 1 ns either way with jitter and must see no loss of lock.

Register block
   Settings that leave the ratio range 29.5 to 30.3 (F below 512, or below 632 with spreading), M of zero and
   a trim override below 8 are refused and flagged in STATUS.
