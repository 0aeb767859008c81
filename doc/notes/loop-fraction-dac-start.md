# Fraction settling run: where the loop balances with the sourcing DAC

## What was seen

The first fraction settling run at tt with the sourcing DAC (`python3 benches/loop.py fraction settling` through `signoff sim`, behavioural oscillator and divider, the rest schematic) did not settle with the DAC on. Its pattern means were -172.3, -172.6 and -167.3 ps, and the last two differ by more than the bench's 5 ps. The run had started with the divider edges on the reference edges. The DAC-off run settled as before (pattern means 26.1, 0.5, 4.5 and 9.0 ps).

## Cause

Every divider edge comes early by its residue, acc/1024 of an oscillator period. With the DAC on, the pump's net charge balances when the ideal fractional grid lies on the reference, so the edges themselves sit early by their residue, 0 to 333 ps and 164 ps on average for F = 1008. The run therefore had to move the loop's phase by 164 ps, and the slow tail of that step was still there after three patterns. With the earlier sinking DAC and the complement code the balance point was different, and a start on the reference edges was close to it.

## Fix

The DAC-on settling run now starts with the divider edges early by the mean residue over a pattern (`edge_residues` in `benches/loop.py`, 164 ps at tt), so it starts where it will balance. The DAC-off run still starts on the reference edges. Rerun the same way at tt, the DAC-on run settled at cycle 129, with pattern means of -170.6, -167.5 and -166.0 ps and 8.19 mV rms of tune ripple over its last pattern, against 25.77 mV with the DAC off (19.7 ngspice CPU minutes for both runs and the block measurements).

## Charge against residue

The same runs print the slope of each cycle's net pump charge, in Icp Tvco, against the residue it should cancel, in oscillator periods, over the last two patterns. In the rerun it was 0.069 with the DAC on and -0.546 with it off (0.041 with the DAC on in the first run). Without the DAC the slope is not -1, because the loop itself answers part of the pattern at its 1.56 MHz fundamental, so the net charge of each cycle is the residue's charge less that answer.
