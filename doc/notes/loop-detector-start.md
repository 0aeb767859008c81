# Detector state at the start of the settling run

## What was seen

In the integer settling run at tt, cp rose from 0.91 V to 1.64 V in the first 5 ns, before the reference or the divider had made an edge. The tune voltage followed to 1.5 V, and the phase error grew from the applied -1.02 ns to -1.30 ns over the next two cycles before the loop turned it round. The error therefore started out the wrong way.

## Cause

The deck forced the detector's outputs (up and dn low, upb and dnb high) by `.ic`. The flip-flops inside came out of that operating point with up set, so the pump sourced current from time zero until the divider's first edge reset the detector.

## Fix

The settling run holds the detector in reset through its own en for the first 300 ps (a kit buffer from a bench source) and no longer forces its outputs. The other blocks keep en high from the start. In the next run the offsets fell from the first cycle on (-1024.6, -972.6, -893.5 ps), and the loop came within 10 ps of the reference after about 100 cycles.
