# When the divider takes its modulus

## What was seen

In the first fractional transistor run from the new hand-off (tt, 74 cycles), the cycle that counted 29 came one cycle later than in the settling run at the same count of modulator updates. Over the pattern the transistor run's offsets drifted 18 ps away from the settling run's, and the mean frequency over the last 64 cycles read 29.3 ppm, between 28.5 and 34.0 ppm for the other 64-cycle windows of the same run.

## Cause

The behavioural divider of the settling run read p at every oscillator edge, so each count took the p that the modulator launched at the divider's falling edge inside that same count. The transistor divider takes p 2.7 ns after the falling edge and uses it for the count that follows. The two therefore ran the same pattern one cycle apart.

That cycle matters for the residue DAC too. The modulator sends the residue of the old accumulator value with the new p, which is right for the transistor divider: the code reaches the DAC at the edge whose timing error it describes. With the behavioural divider the code came one cycle late, so the settling runs showed the DAC's cancellation with the wrong alignment (8.7 mV rms of tune ripple with the DAC on against 26.0 mV off), and the state handed to the transistors was that of another loop.

## Fix

The behavioural divider latches p on its own rising edge (XSPICE `d_dff`, starting at N = 30) and counts with the latched value, one count behind, as the transistor divider does. A standalone run of the model with one p pulse moved exactly the count that began at the next rising edge. The fraction bench now finds the pattern point of the 29-count cycle in both runs (from the cycle lengths in the settling run and the oscillator counts on transistors) and fails when they differ.
