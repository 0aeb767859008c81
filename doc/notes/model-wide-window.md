# The detector's wide window at the corners

## What was seen

The first model bench at ss ended with `cal_fail` in the spreading run: calibration finished at 18.8 µs, but the lock flag never rose and the 10 µs acquire timeout expired. The integer run at the same corner locked.

## Cause

The model flagged `wide` whenever up or down stayed high longer than a fixed 1 ns. At ss the detector's reset overlap is 701 ps, so a divider edge more than about 300 ps from the reference already made a wide pulse. With spreading on, the divider edges carry the accumulator's residue of up to one oscillator period (333 ps), so `wide` came every few cycles and the 128 clean cycles that lock needs never came. In the transistor detector the window is a chain of kit delay cells, which is slow at ss and 125 °C in the same way as the overlap.

## Fix

The model bench now measures the window at each corner. In the pump deck with div 2 ns late it writes the detector's latch set input (`xpfd.sb`) and takes the median time from up rising to that input falling. The window came out at 1923 ps at ss and 953 ps at ff, and the spreading run at ss then locked at 20.1 µs. Lock confirmation in integer mode was also changed from an absolute 50 ps to offsets that move by less than 5 ps over the last microsecond, because the model's static offset at ss is about -60 ps (the up and down sources differ by 8 % and the overlap is 701 ps), which is the static phase error and not a failure to lock.
