# Pump: residue DAC gain over corners with the overlap as its window

The DAC bench (code 18, cp held at vdd/2) gives these gains, each the delivered charge over k/16 Icp Tvco:

| corner | k = 1 | k = 8 | k = 15 |
|---|---|---|---|
| ss | 1.601 | 1.474 | 1.312 |
| tt | 1.185 | 1.109 | 0.998 |
| ff, first cut | 0.851 | 0.805 | 0.732 |
| ff, with the switch dummies | 0.878 | 0.832 | 0.754 |

At ss every code is far above the 1.2 that the spreading budget allows, and at ff the gain at k = 15 is below 0.8, as it already was in the first cut (the first cut could not run at ss, see pfd-ss-delay-cells.md). The DAC steers its units into cp for the detector's reset overlap, and the overlap is longer at ss and shorter at ff because the reset delay and the flip-flops follow the process. The gain also falls from k = 1 to k = 15 by 15 to 18 % at every corner, for a reason not yet found. The spread from ff to ss is a factor of 2, so no change of the unit current alone can fit the range.

The fix is a window that tracks the oscillator period. The DAC now sources its units during `dwin`, four oscillator periods counted by the divider, and no longer uses the overlap at all (pump-dac-window.md has the design and the new gains, mmd-dwin.md the window).
