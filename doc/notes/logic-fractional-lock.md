# Fractional lock in the logic bench

## What was seen

With F = 1008 in fractional mode and spreading off, the logic never declared lock at tt in the logic bench: the acquire timeout of 10 us ended every run in cal_fail. The model's tune voltage dipped by about 0.15 V once every 64 reference cycles, at the one N = 29 cycle of the pattern, and the detector's wide flag came on for one or two cycles each time, so the run of 128 clean cycles was never reached. With spreading on, the skew group lost lock through wide cycles near the bottom of the spread at three of its five skews.

## Cause

The bench's parameter files gave the residue DAC a positive gain, the magnitude from the pump's DAC bench. The model takes the gain with its sign, as the net charge into cp at k = 15 over 15/16 Icp Tvco, and the pump's DAC sinks, so the gain must be negative. The modulator sends r = 15 - acc[9:6] for a sinking DAC, so a sourcing DAC doubles the divider's phase residue instead of cancelling it. At F = 1008 the residue ramps over a whole oscillator period between N = 29 cycles, and with the 461 ps reset overlap a phase error of about 0.6 ns already outlasts the 1.05 ns wide window.

## Fix

`tests/rtl/logic_params.py` writes the DAC gain as negative (-1.11 at tt, -1.47 at ss, -0.83 at ff). A copy of the model with the DAC's current reversed had already locked the case in 20.5 us and held lock at all five skews.
