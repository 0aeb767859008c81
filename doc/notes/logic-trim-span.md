# Pump trim: the vset step it counts over

## What was seen

Once the logic bench's corner files came from a model bench that measures vset (0.3329 and 0.6648 of vdd at
tt, the bias ladder's 1/3 and 2/3 less a few millivolts), the 400 MHz/V trim case failed its gain check: the
logic counted 114.72 against an expected 117.50. The bench took the expected count from the band table's
points at 0.33 and 0.67 vdd, and the trim took one count as 8 periods over 0.34 x 1.8 V. Both carried the
step that the model had typed before, not the ladder's vdd/3, so the trim read every gain 2.4 % low and
chose codes that high.

## Fix

`pump_trim` takes one count over the ladder's step of vdd/3 (3.47 MHz/V at 1.8 V), so its target is
96 x 493.516 in place of 96 x 503.386, and the 1.6 and 2.8 MHz limits move with it. Icp R1 follows vdd in
the bias cell, so the code still does not depend on the supply. The logic bench expects the count from the
model's frequencies at the bias model's own vset levels, and converts GAIN over vdd/3. The trim's own bench
has its edges at GAIN 1164/1165 (code 31) and 7896/7897 (code 8).

Logic bench on the corner files of the model bench of b0b0fad: 558 checks, 0 failures. Model bench at tt,
ss and ff on the same sources (schematic, `signoff sim`, runs build/model-span-tt, -ss, -ff): trim codes 14,
16 and 14 in integer mode, bandwidth 2.162, 1.936 and 1.914 MHz, every model row met.
