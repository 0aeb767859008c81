# Fractional lock in the logic bench

## What was seen

With F = 1008 in fractional mode and spreading off, the logic never declared lock at tt in the logic bench: the acquire timeout of 10 us ended every run in cal_fail. The model's tune voltage dipped by about 0.15 V once every 64 reference cycles, at the one N = 29 cycle of the pattern, and the detector's wide flag came on for one or two cycles each time, so the run of 128 clean cycles was never reached. Spreading and smaller F locked.

## Cause

The model's residue DAC sources its charge into cp, while the pump's DAC sinks it. The modulator sends r = 15 - acc[9:6] for a sinking DAC, so in the model the DAC doubles the divider's phase residue instead of cancelling it. At F = 1008 the residue ramps over a whole oscillator period between N = 29 cycles, and with the 461 ps reset overlap a phase error of about 0.6 ns already outlasts the 1.05 ns wide window.

A copy of the model with the DAC's current reversed locked the same case in 20.5 us, locked all three modes at tt and ff, and held lock at all five skews of the skew group (runs outside the bench, with the logic before its gain count was averaged). With the model as it is, the skew group loses lock through wide cycles near the bottom of the spread at three of the five skews, never through the Gray count.

## State

The model is to sink the DAC's charge, as the pump does. Until then the fractional cases at F = 1008 stay in the bench as listed misses.
