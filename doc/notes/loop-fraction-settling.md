# Settled test of the fractional settling run

## What was seen

Neither fractional settling run (F = 1008, behavioural oscillator and divider, tt) passed the bench's settled test within 256 reference cycles. Over the last 64 cycles the DAC-on run showed 90 ps rms, 327 ps peak to peak and a mean of +155 ps, and the DAC-off run 91 ps rms, 367 ps peak to peak and -9 ps.

## Cause

The test compared the mean over a sliding window of 64 cycles with the window 64 cycles before and wanted a whole pattern of settled data after the last move above 5 ps. The whole-pattern means of the DAC-on run were 132.4, 172.0, 157.3 and 154.7 ps, so the loop had in fact settled to within 3 ps by the last pattern. The sliding windows still moved by 3 to 5 ps, and 256 cycles left no settled pattern behind the last move. The sawtooth itself is expected with the DAC on, because the DAC cancels the pump charge of each cycle and not the edge timing. Its offsets therefore do not show the cancellation.

## Fix

The bench now takes whole 64-cycle pattern means, counted back from the last reference edge. A run has settled when the last two pattern means agree within 5 ps, and the settling runs last 320 cycles (five patterns). For each DAC setting the bench also prints the last pattern's mean offset and the rms of the tune voltage about its mean over that pattern (`pattern_on_tune_rms_mv`, `pattern_off_tune_rms_mv`). The tune ripple is where the DAC's cancellation shows.
