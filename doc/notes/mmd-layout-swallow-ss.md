# mmd: the second cell swallowed twice at ss once drawn

All runs in this note are of the extracted divider, `signoff sim signoff/mmd.toml divider --corner ss`, at
3.5 GHz.

## What failed

The 29/30 pattern read 29.03 and 31.97 input cycles: every period that should have been 30 was 32. The
second cell had swallowed at two of its clock edges instead of one. tt and ff counted right.

## Cause

The swallow term of the second cell is g1 = b1 and mo2 and p1, a static NAND3 and inverter that flop A's NOR
first stage reads before each rising edge of ck1 (571 ps apart at 3.5 GHz). In the drawn cell b1 carries
16 fF of wire (the ck2 and ckw inverters, g1 and flop M sit in other rows), ck1 25 fF and mc 13 fF, where the
schematic had estimated 2 to 4 fF each. With the schematic's sizes (dumped from the bench's own deck with b1,
g1 and ck1 saved):

| | ck1 to b1 | b1 to g1 | g1 rises after the ck1 edge | g1 falls before the edge after next |
|---|---|---|---|---|
| schematic's sizes, extracted | 256 ps | 211 ps | 467 ps | 95 ps |
| b1 and g1 gates upsized, extracted | 212 ps | 146 ps | 357 ps | 183 ps |

After g1 falls, x of flop A must charge up through three series PMOS of 1.5 um (the clock, a and g1 gates)
within the low phase of ck1. With 95 ps left, x was still low at the edge after next, and flop A held a
second extra cycle.

## Fix

First the b1 output inverter went from 1.26/0.84 to 3.78/2.52 um, the g1 NAND3 from 1/1.26 to 1.5/1.89 um
with its inverter from 1.26/0.84 to 2.52/1.68 um, and the mc inverter of flop M from 1.26/0.84 to 2.52/1.68
um, since mc crosses to the first cell. That held the pattern at ss (29.03, 29.97) until the converter was
changed for the cold crossing (mmd-layout-converter.md): with its new bias the duty of ck1 moved and the
pattern read 29.03 and 31.97 again. The three series PMOS of flop A's first stage in the second cell then
went from 1.5 to 3 um, and the divider counts right at tt, ss, ff and
both crossings.
