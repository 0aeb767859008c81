# Gain count error at 60 MHz/V

## What was seen

In the logic bench's phase group (model at tt with 60 MHz/V in every band, the oscillator started at eight phases 0.67 ns apart), the first pump trim counted a gain difference of 17 or 18 at seven starts against the model's 17.63, and 16 at one, 9.2 % low. That start picked trim code 31 where the others picked 28 to 30, for a bandwidth of 2.33 MHz on the model's secant instead of 2.10 MHz. The budget allows 6 % for the count.

## Cause

Each count was the difference of the running count of div edges sampled at two reference edges 384 cycles apart. The window's length is exact, but its phase against div is not: a count of edges in a fixed span reads the whole number below or the one above the ideal, depending on where the first edge falls, so each count is off by less than one edge and the difference of two by less than two. The plan's 6 % assumed one edge on the difference from windows that open on a divider edge. A window timed by the reference can only open on a reference edge, and at N = 16 div has an edge every 2.7 ns against the 10 ns reference period, so waiting for a divider edge does not fix the phase.

## Fix

Within the same 384 cycles the trim now adds up the both-edge counts over the 192 spans of 192 cycles that start at each cycle of the first half (the sample at each cycle enters a sum with a minus sign in the first half and a plus sign in the second). The spans start at 192 different phases of div, so their quantisation errors average out. The same eight starts then counted 17.57 to 17.62 against 17.63, worst -0.3 %, and all picked code 29 (2.18 MHz on the secant).

The averaging needs the phases to differ. Where a counted frequency puts a whole number of div edges in a reference period (3.2 GHz at N = 16, both edges) every span has the same phase and one count keeps its error of up to one edge, 5.7 % of the difference at 60 MHz/V. Near the target the worst is 3.000 GHz, where div has an edge every 2.667 ns against the 10 ns reference, so the spans take only four phases and leave up to a quarter of an edge.
