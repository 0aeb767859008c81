# Unknown controls at the model's start

## What was seen

The first closed-loop run of `pll_model` left the oscillator stopped. The trace stayed empty, and the sequencer ended in `cal_fail` at 4 µs because no divider edge came.

## Cause

Two things stacked. First, `pll_analog` waited for its controls to become known with `wait (!$isunknown({...}))` and, in a second version, with a loop on `@(en or band or ...)`. Icarus 13 returned 1 from `$isunknown` on that concatenation even with every bit known, and the event loop missed changes that happened in the same time step as the one that woke it. Second, the testbench held `rst_n` at 0 from time zero, so the asynchronous resets of the div domain saw no edge and p stayed unknown until the modulator's synchroniser was clocked, which needed the divider that was waiting for p.

## Fix

The model tests for unknown bits with `(^value) === 1'bx` and polls every 10 ps until its controls are known. The testbench asserts `rst_n` at 1 ns, so every asynchronous reset sees a falling edge. The model now treats an unknown p at a divider wrap, or an unknown control after start, as a range failure, because the real divider would count an arbitrary modulus there.
