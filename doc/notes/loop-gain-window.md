# Loop gain over the tune window

## What was seen

The bandwidth and phase margin rows were taken only at the tune where the loop locked, which calibration puts
near the middle of the range. Lock was still held anywhere between the window comparators, at 0.25 and 0.74 vdd,
and there the oscillator's gain falls to a third of its middle value at some corners. A 50 mV sweep of the locked
band's oscillator (schematic, 496f25d, model bench parameter files of that commit) gave, with the gain taken from
points 25 mV either side of each comparator's measured level:

| corner | band, code | low comparator | bandwidth, margin | high comparator | bandwidth, margin |
|---|---|---|---|---|---|
| tt | 6, 14 | 0.450 V, 75.7 MHz/V | 1.371 MHz, 60.7 deg | 1.325 V, 93.4 MHz/V | 1.657 MHz, 61.7 deg |
| ss | 1, 16 | 0.426 V, 103.7 MHz/V | 1.955 MHz, 63.1 deg | 1.275 V, 55.2 MHz/V | 1.092 MHz, 62.7 deg |
| ff | 11, 14 | 0.472 V, 43.4 MHz/V | 0.924 MHz, 49.1 deg | 1.374 V, 119.6 MHz/V | 2.160 MHz, 59.2 deg |

## Cause

The four varactor groups sit on taps from 0.45 to 0.9 vdd, so the gain is flat over the middle third and falls
off outside it. The whole curve moves with the corner: at ss its peak is near 0.72 V and the gain has fallen below
80 MHz/V above about 1.15 V, at ff the peak is near 1.1 V and the gain is below 80 MHz/V under about 0.64 V. The
loop needs about 80 MHz/V for 1.5 MHz at the trimmed pump code, and about 70 MHz/V for 55 deg at ff.

## Fix

The window comparators were moved in to 0.35 vdd and 2/3 vdd. The high one shares the ladder's vset tap, and the
low one has a tap of its own 1/60 of the ladder above the 1/3 tap. The window cannot be much narrower, because it
must hold the calibration's offset from the middle (up to about 0.2 V, half a band step plus the count's
resolution), the spreading's 13.3 MHz (about ±0.055 V) and some drift. A tune that leaves the window in lock
re-bands when CTRL bit 6 is set, and raises STATUS bit 5 or 6 either way.

A flatter gain from a wider stagger was not taken. Spreading the same varactor over a wider voltage lowers the
peak gain and moves the outer groups' steps past the tune range, so each band covers less and the band overlap
shrinks. It would also move every figure of the oscillator bench.

The model bench now measures the oscillator 25 mV either side of each comparator's measured level, so the model's
band table holds the gain there, and prints the loop's bandwidth and margin at both levels in the locked band and
code (rows loop_bandwidth_window_low and _high, phase_margin_window_low and _high). Model bench runs of 616e66e
(schematic, mmd extracted, `signoff sim signoff/pilotspread.toml model` at tt, ss and ff, and
`signoff sim signoff/crossings.toml model` at the crossings), worst of the integer and spreading runs:

| corner | low comparator | bandwidth, margin | high comparator | bandwidth, margin |
|---|---|---|---|---|
| tt | 0.625 V, 108.4 MHz/V | 1.900 MHz, 61.8 deg | 1.195 V, 117.2 MHz/V | 2.042 MHz, 61.7 deg |
| ss | 0.595 V, 120.9 MHz/V | 2.253 MHz, 61.9 deg | 1.135 V, 82.3 MHz/V | 1.577 MHz, 63.9 deg |
| ff | 0.665 V, 84.7 MHz/V | 1.592 MHz, 57.5 deg | 1.255 V, 124.8 MHz/V | 2.245 MHz, 59.3 deg |
| ss_cold | 0.595 V, 110.1 MHz/V | 2.122 MHz, 60.8 deg | 1.135 V, 88.5 MHz/V | 1.746 MHz, 59.5 deg |
| ff_hot | 0.595 V, 113.1 MHz/V | 1.834 MHz, 61.4 deg | 1.135 V, 130.9 MHz/V | 2.096 MHz, 60.3 deg |

The margins that are left are thin at ss's high edge (5 %) and ff's low edge (6 %). They rest on the pump trim
setting the bandwidth at the locked tune near 2.1 MHz, as before.
