# Residue code sign and alignment

The plan had the accumulator's top four bits as the residue code, r = acc[9:6]. The testbench models the divider as a sum of the moduli it takes and subtracts the DAC's charge, r/16 of an oscillator period, from each edge's lateness. Run on a copy of the RTL with r = acc[9:6], what was left spanned 1968/1024 of a period for F = 1008 (1024/1024 for F = 512 and 1983/1024 for F = 1023), so the DAC doubled the residue rather than cancelling it.

The cause is the direction of the DAC. A divider edge comes acc/1024 of a period early, the detector answers with down charge, and a DAC that also sinks adds to it. The RTL sends the complement, r = 15 - acc[9:6], which keeps the pump's sinking DAC and leaves a constant 15/16 of a period that the loop takes up as a fixed lag. The same check now gives 48/1024 for F = 1008 and at most 63/1024, the truncation to four bits (`make rtl-test`, `tests/rtl/modulator_tb.sv`).

The check also catches a code taken from the new accumulator value instead of the old one. A copy with r = 15 - (acc + word)[9:6] left 1024/1024 of a period for every F tested, because that code belongs to the divider edge after the one it is applied to.
