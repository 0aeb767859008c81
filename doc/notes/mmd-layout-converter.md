# mmd: the CML-to-CMOS converter against the drawn clock wire

## What failed

Once the divider was drawn, ck1 (the converter's output, the clock of the second cell) carries 25 fF of wire
across the cell on top of its 12 clock gates; the schematic had estimated 4 fF. With the schematic's converter
(a 6/2 um gain inverter into one 4/2 um driver, the replica's NMOS 1.8 times stronger than the inverter's) the
extracted divider fails at 3.5 GHz. Rerun for this note with that converter put back into the present layout
script and schematic (every other device as now), `signoff sim signoff/mmd.toml divider`, one run a corner:

| corner | N = 16 | 29/30 pattern |
|---|---|---|
| tt | 16.00 in every period | 29.98 and 37.02: the 30 periods miscount |
| ss | fewer than two div edges after the settling time | the same: the divider does not run |

## Cause

One driver stage cannot both stay small, for the gain inverter that the AC coupling biases at its trip point,
and drive about 60 fF of gates and wire at 3.5 GHz. With the bias well under the trip point (the 1.8 times
stronger replica), ck1's slow edges leave it short high pulses that the TSPC flops do not take.

## Fix

The gain inverter now drives a taper of three inverters: 3/1.5, 6/3 and 12/6 um, so the gain stage sees a
light load and the last stage drives ck1. With four inversions ck1 is still not b. The replica's NMOS went
from 1.2 to 0.7 um (1.05 times the inverter's ratio): the input sits just under the trip point, ck1 still
settles low at DC (so the operating point converges as before), and the duty stays near half. The extracted
divider then counts right at 3.5 GHz at tt, ss and ff (with the swallow fix of mmd-layout-swallow-ss.md).
