# Band search off by two counts on a real band table

## What was seen

With the logic bench's parameter files taken from the model bench of a sign-off run, whose bands are interpolated in 1/f² between measured ones, the target sweep at tt chose band 7 for F = 888 (2986.7 MHz). Band 7 is 20.9 MHz below the target at 0.50 vdd and band 6 only 6.1 MHz above it, beyond the one count (12.5 MHz) that the bench allows. The earlier files had a straight band plan and never showed it.

## Cause

The search compared plain falling-edge counts over 128 reference cycles. Each is off by up to one edge depending on where the window falls against div, so the two counts of the last comparison can be off by two together. Band 6 counts 239.43 and band 7 237.27 against a target of 238.94, so band 6 reading 240 and band 7 reading 238 makes band 7 look the nearer.

## Fix

The count window now gives the search the same averaged count as the trim: the mean of the both-edge counts over the 64 spans of 64 cycles that start in the first half of the 128-cycle window, held in 1/64 of an edge. It has the scale of the old count, and the search and its lock time are unchanged. Near the target its error is at most a quarter of an edge, and the whole target sweep then chose the nearer band.
