# mmd: the second cell swallowed twice at ss once drawn

## What failed

On the extracted divider (layout/mmd.py, then `signoff sim signoff/mmd.toml divider --corner ss`), the 29/30
pattern read 29.03 and 31.97 input cycles at 3.5 GHz: every period that should have been 30 was 32. The
second cell had swallowed at two of its clock edges instead of one. tt and ff counted right.

## Cause

The swallow term of the second cell is g1 = b1 and mo2 and p1, a static NAND3 and inverter that flop A's NOR
first stage reads before each rising edge of ck1 (571 ps apart at 3.5 GHz). In the drawn cell b1 carries
16 fF of wire (the ck2 and ckw inverters, g1 and flop M sit in other rows), ck1 25 fF and mc 13 fF, where the
schematic had estimated 2 to 4 fF each. With the schematic's sizes, at ss (dumped from the bench's own deck
with b1, g1 and ck1 saved):

| | ck1 to b1 | b1 to g1 | g1 rises after the ck1 edge | g1 falls before the edge after next |
|---|---|---|---|---|
| schematic's sizes, extracted | 256 ps | 211 ps | 467 ps | 95 ps |
| sizes now, extracted | 212 ps | 146 ps | 357 ps | 183 ps |

g1 stayed high until 95 ps before the second edge, inside the time the NOR stage needs to pull x back, so
flop A held a second extra cycle.

## Fix

The b1 output inverter went from 1.26/0.84 to 3.78/2.52 um, the g1 NAND3 from 1/1.26 to 1.5/1.89 um with its
inverter from 1.26/0.84 to 2.52/1.68 um, and the mc inverter of flop M from 1.26/0.84 to 2.52/1.68 um, since
mc crosses to the first cell. The 29/30 pattern then reads 29.03 and 29.97 at ss, and the divider bench of
signoff/mmd.toml counts right at 3.5 GHz at tt, ss and ff.
