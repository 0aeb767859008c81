# Trim out of range

## What was seen

With every band of the model at a secant gain of 30 MHz/V, the logic bench's calibration chose trim code 31 and locked with a bandwidth of 1.16 MHz on the model's secant. At 400 MHz/V it chose code 8 and 4.00 MHz. Both ended in cal_done and lock, and the bench reported no failure. The specification asks for 1.5 to 3.0 MHz after trim.

## Cause

`pump_trim` failed only on a gain count that was not positive or did not fit GAIN. Otherwise it took the best of the codes 8 to 31, and a gain outside the range that those codes can serve simply left the best code at an end. The bench printed the bandwidth of each calibration but did not check it.

## Fix

The trim now fails, with cal_fail and STATUS bit 7, when the best code leaves the bandwidth that the logic estimates from its own count (2.1 MHz x c x GAIN / (96 x 493.516)) outside 1.6 to 2.8 MHz. That is 1.5 and 3.0 MHz with 6 % of count error taken off each end. It happens below a counted gain of about 42 MHz/V and above about 286 MHz/V. The logic bench checks the model's bandwidth of every calibration that runs the trim against 1.5 to 3.0 MHz, and its trim groups at 30 and 400 MHz/V in every band end in cal_fail with bit 7 (gain counts 8.60 and 114.72, estimates 1.13 and 3.91 MHz, on the corner files of the model bench of b0b0fad). The trim's own bench feeds gains on both sides of each edge (1164 and 1165, 7896 and 7897 in 1/96 of a count, after the step was taken as vdd/3; see the note on the trim's vset step).
