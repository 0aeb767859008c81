# Residue code sign and alignment

The residue code is r = acc[9:6], the accumulator's top four bits before the update at the launching edge. A divider edge comes acc/1024 of an oscillator period early, the detector answers with extra down charge, and the pump's DAC sources r/16 of Icp for one oscillator period against it (four periods of Icp/64 during `dwin`). The testbench models the divider as a sum of the moduli it takes and adds the DAC's charge, r/16 of a period, to each edge's lateness. What is left spans 48/1024 of a period for F = 1008 and at most 63/1024, the truncation to four bits (`make rtl-test`, `tests/rtl/modulator_tb.sv`).

## Earlier sinking DAC

The first pump sank its DAC charge during the detector's reset overlap. With r = acc[9:6] the same check left 1968/1024 of a period for F = 1008, because a sinking DAC adds to the down charge of an early edge. The RTL then sent the complement, r = 15 - acc[9:6], which cancelled the varying part and left a constant 15/16 of a period (about 0.31 ns) that the loop took up as a fixed lag, with a large DAC pulse every cycle. Now that the DAC sources, the code is acc[9:6] again, there is no lag, and k = 0 puts no charge on cp. The testbench's sign was changed with it, and the old RTL with r = 15 - acc[9:6] fails the new check.

## Alignment

The check also catches a code taken from the new accumulator value instead of the old one, because that code belongs to the divider edge after the one it is applied to. With the complement code, a copy with r = 15 - (acc + word)[9:6] left 1024/1024 of a period for every F tested.
