# The model's pump at the rails

## What was seen

In the logic bench's 60 MHz/V case the model reported 205 range failures, with cp down to -0.10 V while tune sat near 0.3 V after calibration.

## Cause

The pump's branches fade over their last 0.3 V to each rail, but the fade was taken at the start of each state update and held over it. Updates could be 2 ns long, and at trim code 28 the down branch moves cp by 0.6 V a nanosecond, so one update could carry cp from above the fade region to below ground. The residue DAC had no fade at all.

## Fix

Before each update with a source on, the model solves the interval once on trial. Where cp starts in or would end in a fade region, the update is cut to 20 ps. The DAC now fades like the branch it adds to. The same case then ran with no range failure, and the model bench's spreading run at tt gave the same figures as before (lock at 20.7 µs, 16.74 dB).
