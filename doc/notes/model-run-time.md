# Run time of the loop's model

## What was seen

The first cut of `pll_analog` integrated the filter with RK4 at a fixed 50 ps step and placed the divider's edges by stepping the phase. In Icarus a 20 µs closed-loop run took 61 s of CPU, so the model bench's three runs of about 107 µs each (calibration, lock and two triangle periods) would have needed over 16 minutes a corner against a budget of 8.

## Cause

Between detector events the filter is linear with a constant pump current, yet every 50 ps step paid for four derivative evaluations in Icarus's interpreted real arithmetic. The step was set by the fastest pole (R3 with C2 and the tune port, about 1.5 ns), not by anything the loop does.

## Fix

The filter is now solved exactly between events in its modes. The state matrix has one zero eigenvalue and two real negative ones, which are found once a band (the tune-port capacitance sets the third pole). The integral of the tune voltage is exact too, so the oscillator's phase is exact within one straight piece of the band's table, and Simpson's rule on four pieces covers an interval that crosses a table point. The next divider edge is placed by Newton's method on that exact phase, and every change of pump current wakes the scheduler to place it again. The step is bounded at 2 ns only to keep the window comparators and the pump's fade near the rails current, and near a rail it drops to 20 ps.

The same 20 µs run then took 8.5 s, and a zero residue code no longer makes DAC window events. The step response of the model alone started from lock (tt parameters of the model bench, band 5, code 14) settles as a second-order loop with about 30 % overshoot of the 200 ps step.
