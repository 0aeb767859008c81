# Reset test failures not counted

## What was seen

A failing functional check of the logic's reset test (enable without a divider not ending in cal_fail, a reset not clearing the calibration) still gave `failures = 0` from `tests/rtl/run_logic.sh`. Only the script's closing line, which the sign-off does not read, counted it. The logic_bench and logic_reset rows both passed.

## Cause

The script added the reset test's failed checks to its closing "passed, failed" line and left them out of `failures`, which it summed over the logic bench's case groups only.

## Fix

`failures` now starts from the reset test's failed checks, and the passed checks of the reset test count as well. A copy of the tree with one check of the reset test deliberately reversed printed `failures = 1` from the script, where the same reversal on the previous script printed `failures = 0`.
