# Gain count error at 60 MHz/V

## What was seen

In the logic bench's phase group (model at tt with 60 MHz/V in every band, the oscillator started at eight phases 0.67 ns apart), seven starts counted a gain difference of 17 or 18 against the model's 17.63, and one counted 16, 9.2 % low. That start picked trim code 31 where the others picked 28 to 30, for a bandwidth of 2.33 MHz on the model's secant instead of 2.10 MHz. The budget allows 6 % for the count.

## Cause

Each gain count is the difference of the running count of div edges sampled at two reference edges 384 cycles apart. The window's length is exact, but its phase against div is not: a count of edges in a fixed span reads either the whole number below or the one above the ideal, depending on where the first edge falls, so each count is off by less than one edge and the difference of two by less than two. The plan's 6 % assumed one edge on the difference from windows that open on a divider edge. A window timed by the reference can only open on a reference edge, and at N = 16 div has an edge every 2.7 ns against the 10 ns reference period, so waiting for a divider edge does not fix the phase.

## State

Not fixed. The bench keeps the case (`gain60_phase1`) as a listed miss. The trimmed bandwidth at the worst phase, 2.33 MHz, is inside the 1.5 to 3.0 MHz of the bandwidth row, but the bandwidth budget's corner range of 1.8 to 2.6 MHz was worked out with 6 % for the count. Two windows a level, or a longer window, would halve the error and add about 4 us to lock.
