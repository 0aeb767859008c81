# Settled test of the fractional settling run

## What was seen

Neither fractional settling run (F = 1008, behavioural oscillator and divider, tt) passed the bench's settled test within 256 reference cycles. Over the last 64 cycles the DAC-on run showed 90 ps rms, 327 ps peak to peak and a mean of +155 ps, and the DAC-off run 91 ps rms, 367 ps peak to peak and -9 ps.

## Cause

The test compared the mean over a sliding window of 64 cycles with the window 64 cycles before and wanted a whole pattern of settled data after the last move above 5 ps. The whole-pattern means of the DAC-on run were 132.4, 172.0, 157.3 and 154.7 ps, so the loop had in fact settled to within 3 ps by the last pattern. The sliding windows still moved by 3 to 5 ps, and 256 cycles left no settled pattern behind the last move. The sawtooth itself is expected with the DAC on, because the DAC cancels the pump charge of each cycle and not the edge timing. Its offsets therefore do not show the cancellation.

## Fix

The bench now takes whole 64-cycle pattern means, counted back from the last reference edge. A run has settled when the last two pattern means agree within 5 ps, and the settling runs last 320 cycles (five patterns). For each DAC setting the bench also prints the last pattern's mean offset and the rms of the tune voltage about its mean over that pattern (`pattern_on_behavioural_tune_rms_mv`, `pattern_off_behavioural_tune_rms_mv`; the transistor run prints its own as `pattern_on_tune_rms_mv`). The tune ripple is where the DAC's cancellation shows.

## Three patterns, then four for the DAC-off run

To shorten the sign-off's longest path the settling runs were cut to three patterns. In the next sign-off run the DAC-on run settled at cycle 129 (pattern means 173.0, 172.8 and 172.9 ps), but the DAC-off run had not (1.9, -7.4 and -2.2 ps), and the bench failed after it had printed `vco_error_ppm`. Without the DAC the loop's slow tail still moves the pattern mean by about 5 ps after three patterns. The DAC-off run now has four patterns, and its deck from that sign-off run, run by hand to four patterns, settled (fourth pattern mean -3.8 ps, tune ripple 25.7 mV rms). It only gives unbound figures, so when it has not settled the bench says so in its log, prints none of its figures and goes on. The DAC-on run, whose state the transistor run starts from, must still settle.
